// Stuck bits and coupled words in the model, read back through the port.
`timescale 1ns/1ps

module model_faults_tb;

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

  task automatic access(input logic write, input integer address, input logic [7:0] data);
    @(negedge clk);
    cs = 1'b1;
    we = write;
    addr = address;
    din = data;
    @(posedge clk);
    @(negedge clk);
    cs = 1'b0;
  endtask

  task automatic show(input string name, input integer address);
    access(1'b0, address, '0);
    $display("%s = %h", name, dout);
  endtask

  initial begin : run
    bit upset;

    // STUCK BIT
    dut.stick(4, 2, 1'b1);
    dut.stick(4, 5, 1'b0);
    access(1'b1, 4, 8'h00);
    show("stuck_zeros", 4);
    access(1'b1, 4, 8'hFF);
    show("stuck_ones", 4);
    dut.strike(4, 2, "qb", 99.0, upset);
    $display("stuck_upset = %0d", upset);

    // COUPLED WORDS
    dut.couple(3, 17);
    access(1'b1, 17, 8'h11);
    access(1'b1, 3, 8'h3C);
    show("victim", 17);
    show("aggressor", 3);
    access(1'b1, 17, 8'h55);
    show("aggressor_after_victim_write", 3);

    // CLEARED
    dut.clear_faults();
    access(1'b1, 4, 8'h00);
    show("cleared_stuck", 4);
    access(1'b1, 3, 8'hA5);
    show("cleared_victim", 17);
    $finish(0);
  end

endmodule
