i_{{n}}=$&i_{{n}}