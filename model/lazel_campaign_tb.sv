// Strike campaigns over every cell of the model, swept in each activity and drawn at random under a workload.
`timescale 1ns/1ps

module lazel_campaign_tb #(
  parameter bit HARDENED = 1'b1
);

  localparam real PERIOD_NS = 10.0;
  localparam int  WORDS = 32;
  localparam int  BITS = 8;
  localparam int  NODES = HARDENED ? 4 : 2;
  localparam int  PAIRS = HARDENED ? 5 : 1;
  localparam int  ACTIVITIES = 4;  // hold, half, column, written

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
  string  mode = "";
  real    step_fc = 1.0;    // sweep step
  real    mean_fc = 20.0;   // mean of the exponential spectrum
  integer seed = 1;
  integer runs = 20;
  integer strikes = 64;     // strikes in each run, with no scrubbing between them
  string  workload = "";
  real    fractions [ACTIVITIES];  // of the time that a cell spends in each activity

  // CLOCK
  initial forever begin
    #(PERIOD_NS / 2.0);
    clk = ~clk;
  end

  // TARGETS
  string node_names [4] = '{"q", "qb", "p", "pb"};
  string pair_names [5] = '{"q-qb", "q-p", "qb-p", "qb-pb", "q-pb"};
  string activity_names [ACTIVITIES] = '{"hold", "half", "column", "written"};

  function automatic string node_name(input integer index);
    return node_names[index];
  endfunction

  function automatic string pair_name(input integer index);
    return pair_names[index];
  endfunction

  function automatic string activity_name(input integer index);
    return activity_names[index];
  endfunction

  task automatic hit(input bit double, input integer address, input integer bit_index, input integer activity,
                     input integer target, input real charge_fc, output bit upset);
    if (double)
      dut.strike_pair_during(address, bit_index, activity_name(activity), pair_name(target), charge_fc, upset);
    else
      dut.strike_during(address, bit_index, activity_name(activity), node_name(target), charge_fc, upset);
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
  // The written activity is left out, since no bench judges a strike on a cell that is being written.
  task automatic sweep(input integer activity, input bit double);
    integer steps, upsets, bits_wrong, words_wrong, words_multiple;
    real charge_fc;
    string kind, name, doing;
    bit upset;

    kind = double ? "double" : "single";
    doing = activity_name(activity);

    steps = $rtoi(dut.QCRIT_RANGE_FC / step_fc + 1.0e-6);
    for (int k = 1; k <= steps; k++) begin
      charge_fc = k * step_fc;
      for (int target = 0; target < (double ? PAIRS : NODES); target++) begin
        for (int state = 0; state < 2; state++) begin
          fill(1'b0, state);
          upsets = 0;
          for (int word = 0; word < WORDS; word++)
            for (int b = 0; b < BITS; b++) begin
              hit(double, word, b, activity, target, charge_fc, upset);
              upsets += upset;
            end
          check(1'b0, state, bits_wrong, words_wrong, words_multiple);
          // Icarus 13 gave an empty string for a ternary of two string functions, and vvp then crashed in
          // $display, so the name is chosen with if and else.
          if (double)
            name = pair_name(target);
          else
            name = node_name(target);
          $display("campaign sweep activity=%s kind=%s target=%s state=%0d charge_fc=%.3f cells=%0d upsets=%0d read_wrong=%0d",
                   doing, kind, name, state, charge_fc, WORDS * BITS, upsets, bits_wrong);
        end
      end
    end
  endtask

  // RANDOM SPECTRUM
  task automatic draw_uniform(inout integer state, output real uniform);
    uniform = ($unsigned($random(state)) + 0.5) / 4294967296.0;
  endtask

  // Exponential charge with mean_fc, drawn again above the range so that no strike leaves the model's range.
  task automatic draw_charge(inout integer state, output real charge_fc);
    real uniform;

    do begin
      draw_uniform(state, uniform);
      charge_fc = -mean_fc * $ln(uniform);
    end while (charge_fc > dut.QCRIT_RANGE_FC);
  endtask

  task automatic draw_index(inout integer state, input integer count, output integer index);
    index = $unsigned($random(state)) % count;
  endtask

  // What the struck cell is doing, drawn from the workload's fractions of time.
  task automatic draw_activity(inout integer state, output integer activity);
    real uniform, total;

    draw_uniform(state, uniform);
    total = 0.0;
    activity = ACTIVITIES - 1;
    for (int index = 0; index < ACTIVITIES; index++) begin
      total += fractions[index];
      if (uniform < total) begin
        activity = index;
        break;
      end
    end
    // a draw above the rounded sum of the fractions goes to the last activity that has time
    while (fractions[activity] == 0.0)
      activity--;
  endtask

  task automatic random_campaign(input bit double);
    integer state, upsets, bits_wrong, words_wrong, words_multiple;
    integer total_wrong, total_words, total_multiple;
    integer address, bit_index, target, activity;
    integer drawn [ACTIVITIES];
    integer flipped [ACTIVITIES];
    real charge_fc;
    string kind;
    bit upset;

    kind = double ? "double" : "single";
    state = seed;
    upsets = 0;
    total_wrong = 0;
    total_words = 0;
    total_multiple = 0;
    for (int index = 0; index < ACTIVITIES; index++) begin
      drawn[index] = 0;
      flipped[index] = 0;
    end
    for (int run = 0; run < runs; run++) begin
      fill(1'b1, 1'b0);
      for (int strike = 0; strike < strikes; strike++) begin
        draw_index(state, WORDS, address);
        draw_index(state, BITS, bit_index);
        draw_index(state, double ? PAIRS : NODES, target);
        draw_activity(state, activity);
        draw_charge(state, charge_fc);
        drawn[activity]++;
        // A cell being written is set again by the write, and no bench judges a strike there, so the strike
        // is counted and not applied.
        if (activity_name(activity) != "written") begin
          hit(double, address, bit_index, activity, target, charge_fc, upset);
          upsets += upset;
          flipped[activity] += upset;
        end
      end
      check(1'b1, 1'b0, bits_wrong, words_wrong, words_multiple);
      total_wrong += bits_wrong;
      total_words += words_wrong;
      total_multiple += words_multiple;
    end
    $display({"campaign random workload=%s kind=%s seed=%0d mean_fc=%.3f runs=%0d strikes=%0d ",
              "hold_strikes=%0d half_strikes=%0d column_strikes=%0d written_strikes=%0d ",
              "hold_upsets=%0d half_upsets=%0d column_upsets=%0d upsets=%0d ",
              "bits_wrong=%0d words_wrong=%0d words_multiple=%0d"},
             workload, kind, seed, mean_fc, runs, strikes, drawn[0], drawn[1], drawn[2], drawn[3],
             flipped[0], flipped[1], flipped[2], upsets, total_wrong, total_words, total_multiple);
  endtask

  task automatic read_workload();
    real hold, half, column, written, total;

    if (!$value$plusargs("workload=%s", workload) || workload == "")
      $fatal(1, "a random campaign needs +workload=NAME");
    if (!$value$plusargs("hold=%f", hold) || !$value$plusargs("half=%f", half)
        || !$value$plusargs("column=%f", column) || !$value$plusargs("written=%f", written))
      $fatal(1, "workload %s needs +hold, +half, +column and +written", workload);
    fractions = '{hold, half, column, written};
    total = 0.0;
    for (int index = 0; index < ACTIVITIES; index++) begin
      if (fractions[index] < 0.0 || fractions[index] > 1.0)
        $fatal(1, "workload %s gives %s a fraction of %f", workload, activity_name(index), fractions[index]);
      total += fractions[index];
    end
    if (total < 1.0 - 1.0e-9 || total > 1.0 + 1.0e-9)
      $fatal(1, "the fractions of workload %s add up to %.9f, not 1", workload, total);
  endtask

  initial begin : run
    string cell_name;

    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("step_fc=%f", step_fc));
    void'($value$plusargs("mean_fc=%f", mean_fc));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("runs=%d", runs));
    void'($value$plusargs("strikes=%d", strikes));

    cell_name = HARDENED ? "nwise" : "6t";
    $display("campaign cell cell=%s range_fc=%.3f step_fc=%.3f", cell_name, dut.QCRIT_RANGE_FC, step_fc);
    if (mode == "sweep") begin
      for (int activity = 0; activity < ACTIVITIES - 1; activity++) begin
        sweep(activity, 1'b0);
        sweep(activity, 1'b1);
      end
    end else if (mode == "random") begin
      read_workload();
      $display("campaign workload name=%s hold=%.9f half=%.9f column=%.9f written=%.9f", workload,
               fractions[0], fractions[1], fractions[2], fractions[3]);
      random_campaign(1'b0);
      random_campaign(1'b1);
    end else begin
      $fatal(1, "+mode is '%s', not sweep or random", mode);
    end
    $display("campaign timing_violations count=%0d", dut.timing_violations);
    $display("campaign done");
    $finish(0);
  end

endmodule
