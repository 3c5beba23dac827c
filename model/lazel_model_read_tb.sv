// Read access of the model on word 31 with both data, clk rising edge to dout.
`timescale 1ns/1ps

module lazel_model_read_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int  WORD = 31;

  logic       clk = 1'b0;
  logic       cs = 1'b0;
  logic       we = 1'b0;
  logic [4:0] addr = '0;
  logic [7:0] din = '0;
  logic [7:0] dout;

`ifndef LAZEL_MODEL_PARAMS
  $error("LAZEL_MODEL_PARAMS is undefined, so a params file must be compiled ahead of this file");
`endif

  lazel_sram_model #(`LAZEL_MODEL_PARAMS) dut (
    .clk(clk), .cs(cs), .we(we), .addr(addr), .din(din), .dout(dout)
  );

  // CLOCK
  initial begin
    #(PERIOD_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2.0);
      clk = 1'b0;
      #(PERIOD_NS / 2.0);
    end
  end

  // DOUT EVENTS
  realtime dout_changed_ns = -1.0;
  always @(dout) dout_changed_ns = $realtime;

  // CYCLES
  // Every input moves at the falling edge, half a period from either rising edge.
  task automatic cycle(input logic select, input logic write, input logic [7:0] data);
    @(negedge clk);
    cs = select;
    we = write;
    addr = WORD;
    din = data;
  endtask

  task automatic read_back(input logic [7:0] expected, inout real worst_ns, inout bit fail);
    realtime edge_ns;

    cycle(1'b1, 1'b0, '0);
    @(posedge clk);
    edge_ns = $realtime;
    @(negedge clk);
    cs = 1'b0;
    @(posedge clk);

    if (dout_changed_ns <= edge_ns || $isunknown(dout) || dout !== expected)
      fail = 1'b1;
    if (dout_changed_ns > edge_ns && dout_changed_ns - edge_ns > worst_ns)
      worst_ns = dout_changed_ns - edge_ns;
  endtask

  initial begin : run
    real worst_ns;
    bit  fail;

    worst_ns = -1.0;
    fail = 1'b0;

    cycle(1'b1, 1'b1, 8'hFF);
    read_back(8'hFF, worst_ns, fail);
    cycle(1'b1, 1'b1, 8'h00);
    read_back(8'h00, worst_ns, fail);

    // A dout that never moved leaves no read time, so print nan rather than a figure.
    if (worst_ns < 0.0)
      worst_ns = 0.0 / 0.0;
    $display("model_read_ns = %.4f", worst_ns);
    $display("model_read_fail = %0d", fail);
    $display("model_timing_violations = %0d", dut.timing_violations);
    $finish;
  end

endmodule
