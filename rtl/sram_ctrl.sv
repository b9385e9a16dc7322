// =============================================================================
// sram_ctrl.sv                  Sequencer input latches and test-mode decode
// =============================================================================

module sram_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cs,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic [1:0]  tm,
  input  logic        pre_n,
  output logic        cs_l,
  output logic        we_l,
  output logic [3:0]  addr_l,
  output logic [15:0] din_l,
  output logic        tm_early,
  output logic        tm_late
);

  logic       control_open;
  logic       data_open;
  logic [1:0] tm_l;

  // Latch enables
  // The latches stay closed until pre_n returns low, because a write ends at
  // the falling clock edge while the wordline is still up.
  assign control_open = ~clk & ~pre_n;
  assign data_open    = control_open & cs & we;

  // Control and address latches
  always_latch begin
    if (!rst_n) begin
      cs_l   = 1'b0;
      we_l   = 1'b0;
      addr_l = 4'd0;
      tm_l   = 2'd0;
    end else if (control_open) begin
      cs_l   = cs;
      we_l   = we;
      addr_l = addr;
      tm_l   = tm;
    end
  end

  // Write data latches
  always_latch begin
    if (!rst_n)
      din_l = 16'd0;
    else if (data_open)
      din_l = din;
  end

  // Test-mode decode
  assign tm_early = (tm_l == 2'b01);
  assign tm_late  = (tm_l == 2'b10);

endmodule
