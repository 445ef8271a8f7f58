i_{{n}}=$&V{{n}}#branch