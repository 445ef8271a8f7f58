q_{{n}}=$&q_{{n}} i0_{{n}}=$&i0_{{n}} i1_{{n}}=$&i1_{{n}}