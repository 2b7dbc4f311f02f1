// the register in front of the trim pins
module vref_ctrl;
endmodule
