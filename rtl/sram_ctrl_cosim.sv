// =============================================================================
// sram_ctrl_cosim.sv            Packed-vector wrapper of sram_ctrl for d_cosim
// =============================================================================
//
// vlnggen takes the port order from the header that Verilator generates, not
// from this declaration, so the wrapper passes one vector each way. The d_cosim
// instance lists each vector from its MSB down (first node = MSB).
//
//   Bits of in       Signal         Bits of out      Signal
//   ------------     -----------    ------------     -----------
//   in[0]            clk            out[0]           cs_l
//   in[1]            rst_n          out[1]           we_l
//   in[2]            cs             out[5:2]         addr_l[3:0]
//   in[3]            we             out[21:6]        din_l[15:0]
//   in[7:4]          addr[3:0]      out[22]          tm_early
//   in[23:8]         din[15:0]      out[23]          tm_late
//   in[25:24]        tm[1:0]
//   in[26]           pre_n

module sram_ctrl_cosim (
  input  logic [26:0] in,
  output logic [23:0] out
);

  logic        cs_l;
  logic        we_l;
  logic [3:0]  addr_l;
  logic [15:0] din_l;
  logic        tm_early;
  logic        tm_late;

  sram_ctrl core (
    .clk      (in[0]),
    .rst_n    (in[1]),
    .cs       (in[2]),
    .we       (in[3]),
    .addr     (in[7:4]),
    .din      (in[23:8]),
    .tm       (in[25:24]),
    .pre_n    (in[26]),
    .cs_l     (cs_l),
    .we_l     (we_l),
    .addr_l   (addr_l),
    .din_l    (din_l),
    .tm_early (tm_early),
    .tm_late  (tm_late)
  );

  assign out = {tm_late, tm_early, din_l, addr_l, we_l, cs_l};

endmodule
