  let q_{{n}}_t = integ(i(V{{n}}))
  let q_{{n}} = q_{{n}}_t[length(time) - 1]
  let i0_{{n}} = i(V{{n}})[0]
  let i1_{{n}} = i(V{{n}})[length(time) - 1]