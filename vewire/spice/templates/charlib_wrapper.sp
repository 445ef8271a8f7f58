* vewire: wrapper of {{cell}} for CharLib, whose harness ties only its named supply nodes
* ({{vdd}}, {{vss}}): the wrapper ties the cell's other pg pins ({{tied}}) to them.
* The kit's subckt is copied under an unrelated name, as CharLib finds a cell by substring.
{{core}}
.subckt {{cell}} {{ports}}
{{instance}}
.ends {{cell}}
