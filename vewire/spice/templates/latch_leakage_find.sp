    meas tran a_{{n}} find i(V{{n}}) at=$&x