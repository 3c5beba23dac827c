// Strike campaigns over every cell of the model: a swept charge and a seeded random spectrum.
`timescale 1ns/1ps

module lazel_campaign_tb #(
  parameter bit HARDENED = 1'b1
);

  localparam real PERIOD_NS = 10.0;
  localparam int  WORDS = 32;
  localparam int  BITS = 8;
  localparam int  NODES = HARDENED ? 4 : 2;
  localparam int  PAIRS = HARDENED ? 5 : 1;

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

  // SETTINGS
  real    step_fc = 1.0;    // sweep step
  real    mean_fc = 20.0;   // mean of the exponential spectrum
  integer seed = 1;
  integer runs = 20;
  integer strikes = 64;     // strikes in each run, with no scrubbing between them

  // CLOCK
  initial forever begin
    #(PERIOD_NS / 2.0);
    clk = ~clk;
  end

  // TARGETS
  string node_names [4] = '{"q", "qb", "p", "pb"};
  string pair_names [5] = '{"q-qb", "q-p", "qb-p", "qb-pb", "q-pb"};

  function automatic string node_name(input integer index);
    return node_names[index];
  endfunction

  function automatic string pair_name(input integer index);
    return pair_names[index];
  endfunction

  task automatic hit(input bit double, input integer address, input integer bit_index, input integer target,
                     input real charge_fc, output bit upset);
    if (double)
      dut.strike_pair(address, bit_index, pair_name(target), charge_fc, upset);
    else
      dut.strike(address, bit_index, node_name(target), charge_fc, upset);
  endtask

  // PORT ACCESS
  // Inputs move at the falling edge, half a period from either rising edge.
  task automatic write_word(input integer address, input logic [7:0] data);
    @(negedge clk);
    cs = 1'b1;
    we = 1'b1;
    addr = address;
    din = data;
    @(posedge clk);
  endtask

  task automatic read_word(input integer address, output logic [7:0] data);
    @(negedge clk);
    cs = 1'b1;
    we = 1'b0;
    addr = address;
    @(posedge clk);
    @(negedge clk);
    cs = 1'b0;
    data = dout;
  endtask

  function automatic logic [7:0] solid(input bit state);
    return {8{state}};
  endfunction

  // Cell value is the parity of row plus column, so a word is 0x00 or 0xFF.
  function automatic logic [7:0] checkerboard(input integer address);
    logic [4:0] word;
    word = address;
    return {8{word[1] ^ word[0]}};
  endfunction

  task automatic fill(input bit use_checkerboard, input bit state);
    for (int word = 0; word < WORDS; word++)
      write_word(word, use_checkerboard ? checkerboard(word) : solid(state));
  endtask

  // Unknown bits count as wrong.
  task automatic check(input bit use_checkerboard, input bit state, output integer bits_wrong,
                       output integer words_wrong, output integer words_multiple);
    logic [7:0] data, expected;
    integer wrong;

    bits_wrong = 0;
    words_wrong = 0;
    words_multiple = 0;
    for (int word = 0; word < WORDS; word++) begin
      read_word(word, data);
      expected = use_checkerboard ? checkerboard(word) : solid(state);
      wrong = 0;
      for (int b = 0; b < BITS; b++)
        if (data[b] !== expected[b])
          wrong++;
      bits_wrong += wrong;
      if (wrong > 0)
        words_wrong++;
      if (wrong > 1)
        words_multiple++;
    end
  endtask

  // CHARGE SWEEP
  task automatic sweep(input bit double);
    integer steps, upsets, bits_wrong, words_wrong, words_multiple;
    real charge_fc;
    string kind, name;
    bit upset;

    kind = double ? "double" : "single";

    steps = $rtoi(dut.QCRIT_RANGE_FC / step_fc + 1.0e-6);
    for (int k = 1; k <= steps; k++) begin
      charge_fc = k * step_fc;
      for (int target = 0; target < (double ? PAIRS : NODES); target++) begin
        for (int state = 0; state < 2; state++) begin
          fill(1'b0, state);
          upsets = 0;
          for (int word = 0; word < WORDS; word++)
            for (int b = 0; b < BITS; b++) begin
              hit(double, word, b, target, charge_fc, upset);
              upsets += upset;
            end
          check(1'b0, state, bits_wrong, words_wrong, words_multiple);
          // Icarus 13 gave an empty string for a ternary of two string functions, and vvp then crashed in
          // $display, so the name is chosen with if and else.
          if (double)
            name = pair_name(target);
          else
            name = node_name(target);
          $display("campaign sweep kind=%s target=%s state=%0d charge_fc=%.3f cells=%0d upsets=%0d read_wrong=%0d",
                   kind, name, state, charge_fc, WORDS * BITS, upsets, bits_wrong);
        end
      end
    end
  endtask

  // RANDOM SPECTRUM
  // Exponential charge with mean_fc, drawn again above the range so that no strike leaves the model's range.
  task automatic draw_charge(inout integer state, output real charge_fc);
    real uniform;
    do begin
      uniform = ($unsigned($random(state)) + 0.5) / 4294967296.0;
      charge_fc = -mean_fc * $ln(uniform);
    end while (charge_fc > dut.QCRIT_RANGE_FC);
  endtask

  task automatic draw_index(inout integer state, input integer count, output integer index);
    index = $unsigned($random(state)) % count;
  endtask

  task automatic random_campaign(input bit double);
    integer state, upsets, bits_wrong, words_wrong, words_multiple;
    integer total_wrong, total_words, total_multiple;
    integer address, bit_index, target;
    real charge_fc;
    string kind;
    bit upset;

    kind = double ? "double" : "single";
    state = seed;
    upsets = 0;
    total_wrong = 0;
    total_words = 0;
    total_multiple = 0;
    for (int run = 0; run < runs; run++) begin
      fill(1'b1, 1'b0);
      for (int strike = 0; strike < strikes; strike++) begin
        draw_index(state, WORDS, address);
        draw_index(state, BITS, bit_index);
        draw_index(state, double ? PAIRS : NODES, target);
        draw_charge(state, charge_fc);
        hit(double, address, bit_index, target, charge_fc, upset);
        upsets += upset;
      end
      check(1'b1, 1'b0, bits_wrong, words_wrong, words_multiple);
      total_wrong += bits_wrong;
      total_words += words_wrong;
      total_multiple += words_multiple;
    end
    $display("campaign random kind=%s seed=%0d mean_fc=%.3f runs=%0d strikes=%0d upsets=%0d bits_wrong=%0d words_wrong=%0d words_multiple=%0d",
             kind, seed, mean_fc, runs, strikes, upsets, total_wrong, total_words, total_multiple);
  endtask

  initial begin : run
    string cell_name;

    void'($value$plusargs("step_fc=%f", step_fc));
    void'($value$plusargs("mean_fc=%f", mean_fc));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("runs=%d", runs));
    void'($value$plusargs("strikes=%d", strikes));

    cell_name = HARDENED ? "nwise" : "6t";
    $display("campaign cell cell=%s range_fc=%.3f step_fc=%.3f", cell_name, dut.QCRIT_RANGE_FC, step_fc);
    sweep(1'b0);
    sweep(1'b1);
    random_campaign(1'b0);
    random_campaign(1'b1);
    $display("campaign timing_violations count=%0d", dut.timing_violations);
    $display("campaign done");
    $finish(0);
  end

endmodule
