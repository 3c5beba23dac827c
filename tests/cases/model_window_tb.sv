// One access of the model with a single input moved near its clk edge.
`timescale 1ns/1ps

module model_window_tb;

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

  initial forever begin
    #5.0;
    clk = ~clk;
  end

  task automatic write_word(input integer address, input logic [7:0] data);
    @(negedge clk);
    cs = 1'b1;
    we = 1'b1;
    addr = address;
    din = data;
    @(posedge clk);
  endtask

  initial begin : run
    string   signal;
    real     offset_ns;
    bit      write, select;
    realtime edge_ns;

    signal = "din";
    offset_ns = 0.0;
    write = 1'b1;
    select = 1'b1;
    void'($value$plusargs("signal=%s", signal));
    void'($value$plusargs("offset_ns=%f", offset_ns));
    void'($value$plusargs("write=%d", write));
    void'($value$plusargs("select=%d", select));

    // An address move just before the first edge, with cs low since its declaration, is no violation.
    #4.5;
    addr = 1;

    // PRESET WORDS
    write_word(5, 8'h5A);
    write_word(6, 8'h66);
    write_word(9, 8'h99);

    // ACCESS TO WORD 5
    @(negedge clk);
    cs = select;
    we = write;
    addr = 5;
    din = 8'hC3;
    edge_ns = $realtime + 5.0;
    #(edge_ns + offset_ns - $realtime);
    if (signal == "din") din = 8'h3C;
    else if (signal == "addr") addr = 6;
    else if (signal == "we") we = ~we;
    else if (signal == "cs") cs = ~cs;
    else $fatal(1, "no input %s", signal);

    @(negedge clk);
    cs = 1'b0;
    $display("dout = %h", dout);
    $display("word5 = %h", dut.memory[5]);
    $display("word6 = %h", dut.memory[6]);
    $display("word9 = %h", dut.memory[9]);
    $display("violations = %0d", dut.timing_violations);
    $finish(0);
  end

endmodule
