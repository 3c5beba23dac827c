// A coupled bit in the model, read back through the port.
`timescale 1ns/1ps

module model_bit_coupling_tb;

  logic       clk = 1'b0;
  logic       cs = 1'b0;
  logic       we = 1'b0;
  logic [4:0] addr = '0;
  logic [7:0] din = '0;
  logic [7:0] dout;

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

  initial begin
`ifdef SAME_WORD
    dut.couple_bit(5, 0, 5, 1);
`endif
`ifdef NO_BIT
    dut.couple_bit(5, 8, 6, 1);
`endif

    // TRANSITIONS
    dut.couple_bit(2, 3, 9, 6);
    access(1'b1, 9, 8'h00);
    access(1'b1, 2, 8'h00);
    show("after_first_write", 9);
    access(1'b1, 2, 8'h08);
    show("after_rise", 9);
    access(1'b1, 2, 8'h08);
    show("after_same_value", 9);
    access(1'b1, 2, 8'hF7);
    show("after_fall", 9);
    show("aggressor", 2);
    access(1'b1, 9, 8'h81);
    show("aggressor_after_victim_write", 2);
    access(1'b1, 2, 8'hFF);
    show("other_bits_of_victim", 9);

    // STUCK VICTIM
    dut.stick(9, 6, 1'b0);
    access(1'b1, 2, 8'h00);
    show("stuck_victim", 9);

    // CLEARED
    dut.clear_faults();
    access(1'b1, 9, 8'h00);
    access(1'b1, 2, 8'hFF);
    show("cleared", 9);
    $finish(0);
  end

endmodule
