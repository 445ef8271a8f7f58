    let i_{{n}} = i(V{{n}})[length(time) - 1]