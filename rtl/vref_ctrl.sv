// trim and test-mode register in front of the reference's TRIM, TM and OTRIM pins
module vref_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ld,
  input  logic [4:0] trim_in,
  input  logic [1:0] tm_in,
  output logic [4:0] trim,
  output logic [1:0] tm,
  // the output trim's code follows the specified ports, as its pins follow the specified pins
  input  logic [5:0] otrim_in,
  output logic [5:0] otrim
);

  localparam logic [4:0] TRIM_MID = 5'd16;
  localparam logic [1:0] TM_NORMAL = 2'b00;
  localparam logic [5:0] OTRIM_MID = 6'd32;  // OTRIM5 alone: R3 at its design value

  // all thirteen bits load on one edge, so the pins never see a mixed code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= TRIM_MID;
      tm <= TM_NORMAL;
      otrim <= OTRIM_MID;
    end else if (ld) begin
      trim <= trim_in;
      tm <= tm_in;
      otrim <= otrim_in;
    end
  end

endmodule
