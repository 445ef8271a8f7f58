  meas tran q_{{n}} integ i(V{{n}}) from=0 to=$&st
  let i0_{{n}} = i(V{{n}})[0]
  let i1_{{n}} = i(V{{n}})[length(time) - 1]