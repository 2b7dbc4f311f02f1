module vref_ctrl;
endmodule
