// One strike on bit 3 of word 9 of the model, in hold or in a given activity, read back through the port.
`timescale 1ns/1ps

module model_strike_tb #(
  parameter bit HARDENED = 1'b1
);

  logic       clk = 1'b0;
  logic       cs = 1'b0;
  logic       we = 1'b0;
  logic [4:0] addr = '0;
  logic [7:0] din = '0;
  logic [7:0] dout;

`ifndef LAZEL_MODEL_PARAMS
  $error("LAZEL_MODEL_PARAMS is undefined, so a params file must be compiled ahead of this file");
`endif

  lazel_sram_model #(`LAZEL_MODEL_PARAMS, .HARDENED(HARDENED)) dut (
    .clk(clk), .cs(cs), .we(we), .addr(addr), .din(din), .dout(dout)
  );

  initial forever begin
    #5.0;
    clk = ~clk;
  end

  task automatic access(input logic write, input logic [7:0] data);
    @(negedge clk);
    cs = 1'b1;
    we = write;
    addr = 9;
    din = data;
    @(posedge clk);
    @(negedge clk);
    cs = 1'b0;
  endtask

  initial begin : run
    string target, state, activity;
    real   charge_fc;
    bit    pair, upset;

    target = "q";
    activity = "-";  // none given: the hold tasks themselves
    state = "1";
    charge_fc = 0.0;
    pair = 1'b0;
    void'($value$plusargs("target=%s", target));
    void'($value$plusargs("state=%s", state));
    void'($value$plusargs("charge_fc=%f", charge_fc));
    void'($value$plusargs("pair=%d", pair));
    void'($value$plusargs("activity=%s", activity));

    if (state == "1")
      access(1'b1, 8'hFF);
    else if (state == "0")
      access(1'b1, 8'h00);

    if (activity == "-" && pair)
      dut.strike_pair(9, 3, target, charge_fc, upset);
    else if (activity == "-")
      dut.strike(9, 3, target, charge_fc, upset);
    else if (pair)
      dut.strike_pair_during(9, 3, activity, target, charge_fc, upset);
    else
      dut.strike_during(9, 3, activity, target, charge_fc, upset);

    access(1'b0, 8'h00);
    $display("upset = %0d", upset);
    $display("word = %h", dout);
    $finish(0);
  end

endmodule
