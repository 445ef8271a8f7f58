// vewire char: each driver cell -> one net (parasitics from the SPEF) -> an lpflow receiver
module {{top}} ({{ports}});
{{body}}
endmodule
