// Self-checking testbench of the March C- controller around the macro's real-number model.
`timescale 1ns/1ps

module lazel_bist_tb;

  localparam int WORDS = 32;
  localparam int ELEMENTS = 6;
  localparam int OPS = 2 * (WORDS + 4 * 2 * WORDS + WORDS);
  localparam real PERIOD_NS = 10.0;
  localparam int TIMEOUT_CYCLES = 2000;

  typedef struct packed {
    logic       write;
    logic [4:0] addr;
    logic [7:0] data;
    logic [2:0] element;
    logic       background;
  } op_t;

  // DUT AND MODEL
  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       busy, done, fail, fail_background;
  logic [4:0] fail_addr;
  logic [2:0] fail_element;
  logic [7:0] fail_bits;
  logic       bist_cs, bist_we;
  logic [4:0] bist_addr;
  logic [7:0] bist_din;
  logic       macro_cs, macro_we;
  logic [4:0] macro_addr;
  logic [7:0] macro_din;
  logic [7:0] macro_dout;

  lazel_bist bist (
    .clk, .rst_n, .start, .busy, .done, .fail, .fail_addr, .fail_background, .fail_element, .fail_bits,
    .mem_cs(bist_cs), .mem_we(bist_we), .mem_addr(bist_addr), .mem_din(bist_din), .mem_dout(macro_dout)
  );

  lazel_sram_model #(`LAZEL_MODEL_PARAMS) memory (
    .clk, .cs(macro_cs), .we(macro_we), .addr(macro_addr), .din(macro_din), .dout(macro_dout)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // WIRE DELAY
  // A transport delay between the controller and the macro moves the macro's inputs against its
  // clock edge, as a slow or a fast path would.
  real wire_delay_ns = 0.0;

  always @(bist_cs)   macro_cs   <= #(wire_delay_ns) bist_cs;
  always @(bist_we)   macro_we   <= #(wire_delay_ns) bist_we;
  always @(bist_addr) macro_addr <= #(wire_delay_ns) bist_addr;
  always @(bist_din)  macro_din  <= #(wire_delay_ns) bist_din;

  // REFERENCE MARCH
  op_t march [OPS];

  function automatic logic [7:0] pattern(input logic background, input logic [4:0] addr, input logic value);
    return {8{value}} ^ (background ? {8{addr[1] ^ addr[0]}} : 8'h00);
  endfunction

  task automatic build_march();
    int count = 0;
    int addr;
    for (int background = 0; background < 2; background++)
      for (int element = 0; element < ELEMENTS; element++)
        for (int step = 0; step < WORDS; step++) begin
          addr = (element == 3 || element == 4) ? WORDS - 1 - step : step;
          case (element)
            0: add_op(count, 1, addr, 0, element, background);
            1, 3: begin
              add_op(count, 0, addr, 0, element, background);
              add_op(count, 1, addr, 1, element, background);
            end
            2, 4: begin
              add_op(count, 0, addr, 1, element, background);
              add_op(count, 1, addr, 0, element, background);
            end
            5: add_op(count, 0, addr, 0, element, background);
          endcase
        end
    if (count != OPS)
      $fatal(1, "reference march has %0d operations, not %0d", count, OPS);
  endtask

  task automatic add_op(inout int count, input logic write, input int addr, input logic value, input int element,
                        input logic background);
    op_t op;
    op.write = write;
    op.addr = addr[4:0];
    op.data = pattern(background, addr[4:0], value);
    op.element = element[2:0];
    op.background = background;
    march[count] = op;
    count++;
  endtask

  // REFERENCE FAULTS
  // The reference memory applies the same faults as the model, so the bench knows where March C- must
  // first see each one.
  typedef struct packed {
    int   stuck_addr;       // -1 for none
    int   stuck_bit;
    logic stuck_value;
    int   stuck_from;       // operation index at which the bit sticks
    int   aggressor;        // -1 for none
    int   victim;
    int   flip_aggressor;   // -1 for none
    int   flip_aggressor_bit;
    int   flip_victim;
    int   flip_victim_bit;
  } fault_t;

  function automatic fault_t no_fault();
    fault_t fault;
    fault.stuck_addr = -1;
    fault.stuck_bit = 0;
    fault.stuck_value = 1'b0;
    fault.stuck_from = 0;
    fault.aggressor = -1;
    fault.victim = 0;
    fault.flip_aggressor = -1;
    fault.flip_aggressor_bit = 0;
    fault.flip_victim = 0;
    fault.flip_victim_bit = 0;
    return fault;
  endfunction

  // The reference starts from the words that the model holds when a case starts, since a coupled bit
  // can flip on the first write of a word that an earlier case left at the other value.
  logic [7:0] start_words [WORDS];

  task automatic forget_words();
    for (int addr = 0; addr < WORDS; addr++)
      start_words[addr] = 'x;
  endtask

  task automatic take_words();
    for (int addr = 0; addr < WORDS; addr++)
      start_words[addr] = memory.memory[addr];
  endtask

  task automatic predict(input fault_t fault, output bit fails, output op_t first, output logic [7:0] bits);
    logic [7:0] word [WORDS];
    logic [7:0] stuck_mask;
    logic       previous;
    op_t        op;

    fails = 1'b0;
    first = '0;
    bits = '0;
    stuck_mask = 8'h01 << fault.stuck_bit;
    for (int addr = 0; addr < WORDS; addr++)
      word[addr] = start_words[addr];
    for (int index = 0; index < OPS; index++) begin
      op = march[index];
      if (op.write) begin
        previous = word[op.addr][fault.flip_aggressor_bit];
        word[op.addr] = op.data;
        if (op.addr == fault.aggressor)
          word[fault.victim] = op.data;
        if (op.addr == fault.flip_aggressor && !$isunknown(previous)
            && previous != word[op.addr][fault.flip_aggressor_bit])
          word[fault.flip_victim][fault.flip_victim_bit] = ~word[fault.flip_victim][fault.flip_victim_bit];
      end else if (!fails && word[op.addr] !== op.data) begin
        fails = 1'b1;
        first = op;
        bits = word[op.addr] ^ op.data;
      end
      // The bit sticks before the operation at stuck_from and holds from then on.
      if (fault.stuck_addr >= 0 && index + 1 >= fault.stuck_from)
        word[fault.stuck_addr] = word[fault.stuck_addr] & ~stuck_mask | {8{fault.stuck_value}} & stuck_mask;
    end
  endtask

  // CHECKS
  int failures = 0;
  string case_name;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // SEQUENCE MONITOR
  // Takes the controller's own outputs at every rising edge, before the wire delay.
  int  accesses = 0;
  int  sequence_errors = 0;
  bit  monitoring = 1'b0;
  op_t expected;

  always @(posedge clk) begin
    if (monitoring && bist_cs === 1'b1) begin
      if (accesses < OPS)
        expected = march[accesses];
      if (accesses >= OPS) begin
        sequence_errors++;
      end else if (bist_we !== expected.write || bist_addr !== expected.addr
                   || bist_we && bist_din !== expected.data) begin
        if (sequence_errors == 0)
          $display("%s: access %0d is we=%b addr=%0d din=%h, expected we=%b addr=%0d din=%h", case_name, accesses,
                   bist_we, bist_addr, bist_din, expected.write, expected.addr, expected.data);
        sequence_errors++;
      end
      accesses++;
    end else if (monitoring && bist_cs !== 1'b0) begin
      sequence_errors++;
    end
  end

  // RUN
  // Pulses start for one cycle and counts the rising edges from the one that takes it to done.
  task automatic run_march(output int cycles);
    accesses = 0;
    sequence_errors = 0;
    monitoring = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      #0.1;
      cycles++;
    end
    monitoring = 1'b0;
    repeat (2) @(negedge clk);
  endtask

  task automatic run_case(input string name, input fault_t fault, input real delay_ns, input bit expect_violations);
    bit         fails;
    op_t        first;
    logic [7:0] bits;
    int         cycles;
    int         violations;

    case_name = name;
    wire_delay_ns = delay_ns;
    memory.clear_faults();
    if (fault.stuck_addr >= 0 && fault.stuck_from == 0)
      memory.stick(fault.stuck_addr, fault.stuck_bit, fault.stuck_value);
    if (fault.aggressor >= 0)
      memory.couple(fault.aggressor, fault.victim);
    if (fault.flip_aggressor >= 0)
      memory.couple_bit(fault.flip_aggressor, fault.flip_aggressor_bit, fault.flip_victim, fault.flip_victim_bit);
    take_words();
    violations = memory.timing_violations;
    accesses = 0;

    fork
      run_march(cycles);
      if (fault.stuck_addr >= 0 && fault.stuck_from > 0) begin
        for (int cycle = 0; cycle < TIMEOUT_CYCLES && accesses < fault.stuck_from; cycle++) begin
          @(posedge clk);
          #0.1;
        end
        check(accesses == fault.stuck_from, "the run never reached the access where the fault sticks");
        @(negedge clk) memory.stick(fault.stuck_addr, fault.stuck_bit, fault.stuck_value);
      end
    join
    violations = memory.timing_violations - violations;

    check(done === 1'b1 && busy === 1'b0, "done and not busy at the end");
    check(cycles == OPS + 1, $sformatf("done %0d cycles after start, expected %0d", cycles, OPS + 1));
    check(accesses == OPS && sequence_errors == 0,
          $sformatf("%0d accesses with %0d out of the March C- order", accesses, sequence_errors));
    check(bist_cs === 1'b0, "chip select released after done");

    if (expect_violations) begin
      check(violations > 0, "the model saw no input inside its setup and hold window");
      check(fail === 1'b1, "the unknown words were not reported");
      check($isunknown(fail_bits), $sformatf("fail_bits %b hold no unknown bit", fail_bits));
      $display("%-22s fail=%b addr=%0d element=%0d background=%0d bits=%b, %0d window violations", name, fail,
               fail_addr, fail_element, fail_background, fail_bits, violations);
      return;
    end

    predict(fault, fails, first, bits);
    check(violations == 0, $sformatf("%0d setup or hold violations at the macro", violations));
    check(fail === fails, $sformatf("fail is %b, expected %b", fail, fails));
    if (fails)
      check(fail_addr === first.addr && fail_element === first.element && fail_background === first.background
            && fail_bits === bits,
            $sformatf("first fail at addr %0d element %0d background %0d bits %h, expected %0d %0d %0d %h",
                      fail_addr, fail_element, fail_background, fail_bits, first.addr, first.element,
                      first.background, bits));
    else
      check({fail_addr, fail_element, fail_background, fail_bits} === '0, "fail fields not cleared");
    $display("%-22s fail=%b addr=%0d element=%0d background=%0d bits=%h, %0d cycles", name, fail, fail_addr,
             fail_element, fail_background, fail_bits, cycles);
  endtask

  function automatic fault_t stuck(input int addr, input int bit_index, input logic value, input int from = 0);
    fault_t fault = no_fault();
    fault.stuck_addr = addr;
    fault.stuck_bit = bit_index;
    fault.stuck_value = value;
    fault.stuck_from = from;
    return fault;
  endfunction

  function automatic fault_t coupled(input int aggressor, input int victim);
    fault_t fault = no_fault();
    fault.aggressor = aggressor;
    fault.victim = victim;
    return fault;
  endfunction

  function automatic fault_t bit_coupled(input int aggressor, input int aggressor_bit, input int victim,
                                         input int victim_bit);
    fault_t fault = no_fault();
    fault.flip_aggressor = aggressor;
    fault.flip_aggressor_bit = aggressor_bit;
    fault.flip_victim = victim;
    fault.flip_victim_bit = victim_bit;
    return fault;
  endfunction

  // A hung case ends the run with no figure.
  initial begin
    repeat (20 * TIMEOUT_CYCLES) @(posedge clk);
    $fatal(1, "the testbench did not finish within %0d cycles", 20 * TIMEOUT_CYCLES);
  end

  // CASES
  initial begin
    bit         fails;
    op_t        first;
    logic [7:0] bits;
    int         cycles;

    build_march();
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #2 rst_n = 1'b1;
    repeat (2) @(negedge clk);

    run_case("fault_free", no_fault(), 0.0, 0);

    // The reference must place each fault where the controller has to report it.
    forget_words();
    predict(stuck(13, 5, 1'b1), fails, first, bits);
    case_name = "reference";
    check(fails && first.addr == 13 && first.element == 1 && first.background == 0 && bits == 8'h20,
          "stuck-at-1 predicted elsewhere than r0 of word 13 in the solid background");
    predict(coupled(20, 7), fails, first, bits);
    check(fails && first.addr == 7 && first.element == 3, "coupling 20 to 7 predicted elsewhere than the first down r0");
    predict(stuck(24, 7, 1'b0, OPS - 3 * WORDS), fails, first, bits);
    check(fails && first.addr == 24 && first.element == 4 && first.background == 1, "late stuck-at-0 not seen by r1 down");
    predict(stuck(3, 4, 1'b1, OPS - WORDS), fails, first, bits);
    check(fails && first.addr == 3 && first.element == 5 && first.background == 1, "late stuck-at-1 not seen by the last r0");
    predict(bit_coupled(6, 2, 25, 5), fails, first, bits);
    check(fails && first.addr == 25 && first.element == 1 && first.background == 0 && bits == 8'h20,
          "bit 2 of word 6 flipping bit 5 of word 25 predicted elsewhere than r0 of word 25 in the first up element");
    predict(bit_coupled(27, 0, 11, 6), fails, first, bits);
    check(fails && first.addr == 11 && first.element == 2 && first.background == 0 && bits == 8'h40,
          "bit 0 of word 27 flipping bit 6 of word 11 predicted elsewhere than r1 of word 11 in the second up element");

    run_case("stuck_at_1", stuck(13, 5, 1'b1), 0.0, 0);
    run_case("stuck_at_0", stuck(22, 0, 1'b0), 0.0, 0);
    run_case("rerun_after_fail", no_fault(), 0.0, 0);
    run_case("coupled_up", coupled(5, 18), 0.0, 0);
    run_case("coupled_down", coupled(20, 7), 0.0, 0);
    run_case("bit_coupled_up", bit_coupled(6, 2, 25, 5), 0.0, 0);
    run_case("bit_coupled_down", bit_coupled(27, 0, 11, 6), 0.0, 0);
    run_case("checkerboard_only", stuck(9, 2, 1'b1, OPS / 2), 0.0, 0);
    check(fail_background === 1'b1, "a fault that sticks after the solid pass must fail in the checkerboard");
    run_case("late_in_r1_down", stuck(24, 7, 1'b0, OPS - 3 * WORDS), 0.0, 0);
    run_case("late_in_last_r0", stuck(3, 4, 1'b1, OPS - WORDS), 0.0, 0);

    // The window is the model's own, measured at the params file's corner.
    check(memory.T_SETUP_NS > 0 && memory.T_HOLD_NS > 0, "the model's setup and hold window is empty");
    run_case("inputs_1.5ns_early", no_fault(), PERIOD_NS / 2 - 1.5, 0);
    run_case("inputs_inside_setup", no_fault(), PERIOD_NS / 2 - memory.T_SETUP_NS / 2, 1);
    run_case("inputs_inside_hold", no_fault(), PERIOD_NS / 2 + memory.T_HOLD_NS / 2, 1);
    wire_delay_ns = 0.0;
    repeat (2) @(negedge clk);

    // A second start while busy is ignored.
    case_name = "start_while_busy";
    fork
      run_march(cycles);
      begin
        repeat (200) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
      end
    join
    check(cycles == OPS + 1 && sequence_errors == 0 && fail === 1'b0, "a start while busy disturbed the run");
    $display("%-22s fail=%b, %0d cycles", case_name, fail, cycles);

    // Reset in the middle of a run returns the controller to idle.
    case_name = "reset_while_busy";
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (100) @(negedge clk);
    #2 rst_n = 1'b0;
    #1 check({busy, done, fail, bist_cs, bist_we} === 5'b0, "outputs not idle in reset");
    @(negedge clk);
    #2 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #0.1 check({busy, done, fail, bist_cs} === 4'b0, "controller restarted by itself after reset");
    $display("%-22s busy=%b done=%b cs=%b", case_name, busy, done, bist_cs);
    run_case("run_after_reset", no_fault(), 0.0, 0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
