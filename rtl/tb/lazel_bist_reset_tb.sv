// Reset testbench: counts the controller's output bits left unknown by reset.
`timescale 1ns/1ps

module lazel_bist_reset_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int RESET_CYCLES = 3;
  localparam int AFTER_CYCLES = 5;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       start = 1'b0;
  logic       busy, done, fail, fail_background;
  logic [4:0] fail_addr;
  logic [2:0] fail_element;
  logic [7:0] fail_bits;
  logic       mem_cs, mem_we;
  logic [4:0] mem_addr;
  logic [7:0] mem_din;
  logic [7:0] mem_dout = 8'bx;  // the macro powers up unknown

  lazel_bist bist (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  wire [34:0] outputs = {busy, done, fail, fail_addr, fail_background, fail_element, fail_bits,
                         mem_cs, mem_we, mem_addr, mem_din};
  logic [34:0] unknown = '0;

  // SAMPLING
  // Every nanosecond from just after reset is asserted to AFTER_CYCLES cycles after its release.
  bit sampling = 1'b0;

  always #1 if (sampling)
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index]))
        unknown[index] = 1'b1;

  initial begin
    int count;

    // Power up with reset unknown, then assert it away from a clock edge.
    #1.5 rst_n = 1'b0;
    #0.1 sampling = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk);
    #2.5 rst_n = 1'b1;
    repeat (AFTER_CYCLES) @(posedge clk);
    #(PERIOD_NS - 0.5) sampling = 1'b0;

    count = 0;
    for (int index = 0; index < $bits(outputs); index++)
      count += unknown[index];
    if (count != 0)
      $display("unknown output bits, busy down to mem_din[0]: %b", unknown);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
