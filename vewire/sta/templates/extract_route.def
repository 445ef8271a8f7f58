VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN route ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA {{die}} ;
PINS {{n_pins}} ;
{{pins}}
END PINS
NETS {{n_nets}} ;
{{nets}}
END NETS
END DESIGN
