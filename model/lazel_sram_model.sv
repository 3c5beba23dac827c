// Real-number model of the Lazel 32 x 8 SRAM macro, with its read timing, strikes and fault injection.
`timescale 1ns/1ps

module lazel_sram_model #(
  parameter bit  HARDENED        = 1'b1,   // 1: Nwise 10T cells, 0: 6T baseline
  parameter real T_CLK_SE_NS     = 0.9,
  parameter real T_SA_NS         = 0.15,
  parameter real T_OUT_NS        = 0.08,
  parameter real T_CLK_WL_NS     = 0.35,
  parameter real C_BL_FF         = 40.0,
  parameter real DV_SENSE_MV     = 120.0,
  parameter real I_READ_UA       = 60.0,
  parameter real T_SETUP_NS      = 1.0,
  parameter real T_HOLD_NS       = 0.3,
  // Critical charges in fC by node or pair, stored state and what the cell is doing. -1 marks a charge
  // that the params file did not set, and a strike that needs it stops the run.
  // hold
  parameter real QCRIT_Q_S1_FC           = -1.0,
  parameter real QCRIT_Q_S0_FC           = -1.0,
  parameter real QCRIT_QB_S1_FC          = -1.0,
  parameter real QCRIT_QB_S0_FC          = -1.0,
  parameter real QCRIT_P_S1_FC           = -1.0,
  parameter real QCRIT_P_S0_FC           = -1.0,
  // PB and the pairs on it are searched on their own. On the schematic they equal P's mirror, and with the
  // extracted 3.50 fF on P and 3.79 fF on PB added they stayed within 0.2 fC of it (ss, 125 C).
  parameter real QCRIT_PB_S1_FC          = -1.0,
  parameter real QCRIT_PB_S0_FC          = -1.0,
  parameter real QCRIT_QP_S1_FC          = -1.0,
  parameter real QCRIT_QP_S0_FC          = -1.0,
  parameter real QCRIT_QBP_S1_FC         = -1.0,
  parameter real QCRIT_QBP_S0_FC         = -1.0,
  parameter real QCRIT_QQB_S1_FC         = -1.0,
  parameter real QCRIT_QQB_S0_FC         = -1.0,
  parameter real QCRIT_QBPB_S1_FC        = -1.0,
  parameter real QCRIT_QBPB_S0_FC        = -1.0,
  parameter real QCRIT_QPB_S1_FC         = -1.0,
  parameter real QCRIT_QPB_S0_FC         = -1.0,
  // half-selected in the written row: wordline high, bitlines floating, own line grounded
  parameter real QCRIT_HALF_Q_S1_FC      = -1.0,
  parameter real QCRIT_HALF_Q_S0_FC      = -1.0,
  parameter real QCRIT_HALF_QB_S1_FC     = -1.0,
  parameter real QCRIT_HALF_QB_S0_FC     = -1.0,
  parameter real QCRIT_HALF_P_S1_FC      = -1.0,
  parameter real QCRIT_HALF_P_S0_FC      = -1.0,
  parameter real QCRIT_HALF_PB_S1_FC     = -1.0,
  parameter real QCRIT_HALF_PB_S0_FC     = -1.0,
  parameter real QCRIT_HALF_QP_S1_FC     = -1.0,
  parameter real QCRIT_HALF_QP_S0_FC     = -1.0,
  parameter real QCRIT_HALF_QBP_S1_FC    = -1.0,
  parameter real QCRIT_HALF_QBP_S0_FC    = -1.0,
  parameter real QCRIT_HALF_QQB_S1_FC    = -1.0,
  parameter real QCRIT_HALF_QQB_S0_FC    = -1.0,
  parameter real QCRIT_HALF_QBPB_S1_FC   = -1.0,
  parameter real QCRIT_HALF_QBPB_S0_FC   = -1.0,
  parameter real QCRIT_HALF_QPB_S1_FC    = -1.0,
  parameter real QCRIT_HALF_QPB_S0_FC    = -1.0,
  // another row on a written column: wordline low, one bitline driven low
  parameter real QCRIT_COLUMN_Q_S1_FC    = -1.0,
  parameter real QCRIT_COLUMN_Q_S0_FC    = -1.0,
  parameter real QCRIT_COLUMN_QB_S1_FC   = -1.0,
  parameter real QCRIT_COLUMN_QB_S0_FC   = -1.0,
  parameter real QCRIT_COLUMN_P_S1_FC    = -1.0,
  parameter real QCRIT_COLUMN_P_S0_FC    = -1.0,
  parameter real QCRIT_COLUMN_PB_S1_FC   = -1.0,
  parameter real QCRIT_COLUMN_PB_S0_FC   = -1.0,
  parameter real QCRIT_COLUMN_QP_S1_FC   = -1.0,
  parameter real QCRIT_COLUMN_QP_S0_FC   = -1.0,
  parameter real QCRIT_COLUMN_QBP_S1_FC  = -1.0,
  parameter real QCRIT_COLUMN_QBP_S0_FC  = -1.0,
  parameter real QCRIT_COLUMN_QQB_S1_FC  = -1.0,
  parameter real QCRIT_COLUMN_QQB_S0_FC  = -1.0,
  parameter real QCRIT_COLUMN_QBPB_S1_FC = -1.0,
  parameter real QCRIT_COLUMN_QBPB_S0_FC = -1.0,
  parameter real QCRIT_COLUMN_QPB_S1_FC  = -1.0,
  parameter real QCRIT_COLUMN_QPB_S0_FC  = -1.0,
  // 6T baseline, hold only
  parameter real QCRIT6_Q_S1_FC          = -1.0,
  parameter real QCRIT6_Q_S0_FC          = -1.0,
  parameter real QCRIT6_QB_S1_FC         = -1.0,
  parameter real QCRIT6_QB_S0_FC         = -1.0,
  parameter real QCRIT6_QQB_S1_FC        = -1.0,
  parameter real QCRIT6_QQB_S0_FC        = -1.0,
  parameter real QCRIT_RANGE_FC          = 100.0
) (
  input  logic       clk,
  input  logic       cs,
  input  logic       we,
  input  logic [4:0] addr,
  input  logic [7:0] din,
  output logic [7:0] dout
);

  localparam int WORDS = 32;
  localparam int BITS = 8;

  // READ TIMING
  localparam real t_se = T_CLK_SE_NS;
  localparam real t_sa = T_SA_NS;
  localparam real t_out = T_OUT_NS;
  localparam real t_wl = T_CLK_WL_NS;
  localparam real t_split = C_BL_FF * DV_SENSE_MV / I_READ_UA / 1000.0;  // fF * mV / uA is ps
  localparam real t_read = t_se + t_sa + t_out;
  localparam bit  sense_too_early = t_wl + t_split > t_se;

  // STORAGE AND FAULTS
  logic [BITS-1:0]  memory [0:WORDS-1];
  logic [BITS-1:0]  stuck_mask [0:WORDS-1];
  logic [BITS-1:0]  stuck_value [0:WORDS-1];
  logic [WORDS-1:0] victims [0:WORDS-1];
  logic [WORDS*BITS-1:0] flips [0:WORDS*BITS-1];  // cells inverted when a cell's stored bit changes

  integer timing_violations = 0;

  // INPUT WINDOW
  realtime    input_changed_ns = -1.0e9;
  realtime    edge_ns = -1.0e9;
  logic       cs_early, we_early;       // inputs as they stood T_SETUP_NS ago
  logic [4:0] addr_early;
  logic       edge_cs, edge_we;         // inputs sampled at the last rising edge
  logic [4:0] edge_addr;
  bit         hold_checked;

  // READ PATH
  logic [BITS-1:0] sensed_word;
  bit              read_pending;

  initial begin
    for (int word = 0; word < WORDS; word++) begin
      memory[word] = 'x;
      stuck_mask[word] = '0;
      stuck_value[word] = '0;
      victims[word] = '0;
    end
    for (int position = 0; position < WORDS * BITS; position++)
      flips[position] = '0;
    dout = 'x;
    read_pending = 1'b0;
    hold_checked = 1'b1;

    // A driver's declaration initialiser raises no event, so the early copies start from the ports.
    cs_early = cs;
    we_early = we;
    addr_early = addr;
    if (sense_too_early)
      $display("%m: t_wl + t_split = %.4f ns exceeds t_se = %.4f ns, so every read gives an unknown word",
               t_wl + t_split, t_se);
  end

  // WORD ACCESS
  task automatic store(input integer address, input logic [BITS-1:0] data);
    memory[address] = data & ~stuck_mask[address] | stuck_value[address] & stuck_mask[address];
  endtask

  task automatic write_word(input integer address, input logic [BITS-1:0] data);
    logic [BITS-1:0] previous;

    previous = memory[address];
    store(address, data);
    for (int victim = 0; victim < WORDS; victim++)
      if (victims[address][victim])
        store(victim, data);
    flip_coupled(address, previous);
  endtask

  // An unknown address may have written any word.
  task automatic spoil_word(input logic [4:0] address);
    if ($isunknown(address)) begin
      for (int word = 0; word < WORDS; word++)
        write_word(word, 'x);
    end else begin
      write_word(address, 'x);
    end
  endtask

  function automatic logic [BITS-1:0] read_word(input logic [4:0] address);
    if (sense_too_early || $isunknown(address))
      return 'x;
    return memory[address];
  endfunction

  task automatic deliver_unknown_read();
    if (read_pending) begin
      sensed_word = 'x;
    end else if ($realtime < edge_ns + t_read) begin
      fork
        #(edge_ns + t_read - $realtime) dout = 'x;
      join_none
    end else begin
      dout = 'x;
    end
  endtask

  // SETUP WINDOW
  always @(cs) cs_early <= #(T_SETUP_NS) cs;
  always @(we) we_early <= #(T_SETUP_NS) we;
  always @(addr) addr_early <= #(T_SETUP_NS) addr;

  // ACCESS
  always @(posedge clk) begin : access
    bit settled, may_write, may_read;

    settled = $realtime - input_changed_ns >= T_SETUP_NS || cs_early === 1'b0 && cs === 1'b0;
    edge_ns = $realtime;
    edge_cs = cs;
    edge_we = we;
    edge_addr = addr;
    hold_checked = 1'b0;

    if (settled) begin
      may_write = cs !== 1'b0 && we !== 1'b0;
      may_read = cs !== 1'b0 && we !== 1'b1;
    end else begin
      timing_violations++;
      $display("%m: setup violation at the clk edge of %.3f ns, input moved %.3f ns before it",
               $realtime, $realtime - input_changed_ns);
      may_write = we_early !== 1'b0 || we !== 1'b0;
      may_read = we_early !== 1'b1 || we !== 1'b1;
    end

    if (may_write) begin
      if (settled && cs === 1'b1 && we === 1'b1) begin
        if ($isunknown(addr))
          spoil_word(addr);
        else
          write_word(addr, din);
      end else begin
        spoil_word(addr);
        if (!settled && addr_early !== addr)
          spoil_word(addr_early);
      end
    end

    if (may_read) begin
      if (settled && cs === 1'b1 && we === 1'b0)
        sensed_word = read_word(addr);
      else
        sensed_word = 'x;
      read_pending = 1'b1;
      fork
        begin
          #(t_read);
          dout = sensed_word;
          read_pending = 1'b0;
        end
      join_none
    end
  end

  // HOLD WINDOW
  always @(cs, we, addr, din) begin : input_monitor
    input_changed_ns = $realtime;
    if (!hold_checked && $realtime - edge_ns < T_HOLD_NS && (edge_cs !== 1'b0 || cs !== 1'b0)) begin
      hold_checked = 1'b1;
      timing_violations++;
      $display("%m: hold violation at the clk edge of %.3f ns, input moved %.3f ns after it",
               edge_ns, $realtime - edge_ns);
      if (edge_we !== 1'b0 || we !== 1'b0) begin
        spoil_word(edge_addr);
        if (addr !== edge_addr)
          spoil_word(addr);
      end
      if (edge_we !== 1'b1 || we !== 1'b1)
        deliver_unknown_read();
    end
  end

  // CRITICAL CHARGE
  function automatic string cell_name();
    if (HARDENED)
      return "Nwise";
    return "6T";
  endfunction

  function automatic real node_charge(input string node, input logic state);
    string kind;
    if (HARDENED) begin
      if (node == "q") return state ? QCRIT_Q_S1_FC : QCRIT_Q_S0_FC;
      if (node == "qb") return state ? QCRIT_QB_S1_FC : QCRIT_QB_S0_FC;
      if (node == "p") return state ? QCRIT_P_S1_FC : QCRIT_P_S0_FC;
      if (node == "pb") return state ? QCRIT_PB_S1_FC : QCRIT_PB_S0_FC;
    end else begin
      if (node == "q") return state ? QCRIT6_Q_S1_FC : QCRIT6_Q_S0_FC;
      if (node == "qb") return state ? QCRIT6_QB_S1_FC : QCRIT6_QB_S0_FC;
    end
    kind = cell_name();
    $fatal(1, "%m: no node '%s' in the %s cell", node, kind);
    return 0.0;
  endfunction

  function automatic real pair_charge(input string pair, input logic state);
    string kind;
    if (HARDENED) begin
      if (pair == "q-p") return state ? QCRIT_QP_S1_FC : QCRIT_QP_S0_FC;
      if (pair == "qb-p") return state ? QCRIT_QBP_S1_FC : QCRIT_QBP_S0_FC;
      if (pair == "q-qb") return state ? QCRIT_QQB_S1_FC : QCRIT_QQB_S0_FC;
      if (pair == "qb-pb") return state ? QCRIT_QBPB_S1_FC : QCRIT_QBPB_S0_FC;
      if (pair == "q-pb") return state ? QCRIT_QPB_S1_FC : QCRIT_QPB_S0_FC;
    end else begin
      if (pair == "q-qb") return state ? QCRIT6_QQB_S1_FC : QCRIT6_QQB_S0_FC;
    end
    kind = cell_name();
    $fatal(1, "%m: no characterised pair '%s' in the %s cell", pair, kind);
    return 0.0;
  endfunction

  // Nodes and pairs of an unwritten Nwise cell during a write, its target already checked.
  function automatic real half_charge(input string target, input logic state);
    if (target == "q") return state ? QCRIT_HALF_Q_S1_FC : QCRIT_HALF_Q_S0_FC;
    if (target == "qb") return state ? QCRIT_HALF_QB_S1_FC : QCRIT_HALF_QB_S0_FC;
    if (target == "p") return state ? QCRIT_HALF_P_S1_FC : QCRIT_HALF_P_S0_FC;
    if (target == "pb") return state ? QCRIT_HALF_PB_S1_FC : QCRIT_HALF_PB_S0_FC;
    if (target == "q-p") return state ? QCRIT_HALF_QP_S1_FC : QCRIT_HALF_QP_S0_FC;
    if (target == "qb-p") return state ? QCRIT_HALF_QBP_S1_FC : QCRIT_HALF_QBP_S0_FC;
    if (target == "q-qb") return state ? QCRIT_HALF_QQB_S1_FC : QCRIT_HALF_QQB_S0_FC;
    if (target == "qb-pb") return state ? QCRIT_HALF_QBPB_S1_FC : QCRIT_HALF_QBPB_S0_FC;
    return state ? QCRIT_HALF_QPB_S1_FC : QCRIT_HALF_QPB_S0_FC;
  endfunction

  function automatic real column_charge(input string target, input logic state);
    if (target == "q") return state ? QCRIT_COLUMN_Q_S1_FC : QCRIT_COLUMN_Q_S0_FC;
    if (target == "qb") return state ? QCRIT_COLUMN_QB_S1_FC : QCRIT_COLUMN_QB_S0_FC;
    if (target == "p") return state ? QCRIT_COLUMN_P_S1_FC : QCRIT_COLUMN_P_S0_FC;
    if (target == "pb") return state ? QCRIT_COLUMN_PB_S1_FC : QCRIT_COLUMN_PB_S0_FC;
    if (target == "q-p") return state ? QCRIT_COLUMN_QP_S1_FC : QCRIT_COLUMN_QP_S0_FC;
    if (target == "qb-p") return state ? QCRIT_COLUMN_QBP_S1_FC : QCRIT_COLUMN_QBP_S0_FC;
    if (target == "q-qb") return state ? QCRIT_COLUMN_QQB_S1_FC : QCRIT_COLUMN_QQB_S0_FC;
    if (target == "qb-pb") return state ? QCRIT_COLUMN_QBPB_S1_FC : QCRIT_COLUMN_QBPB_S0_FC;
    return state ? QCRIT_COLUMN_QPB_S1_FC : QCRIT_COLUMN_QPB_S0_FC;
  endfunction

  // The 6T baseline has no search during a write, so it keeps its hold charges in every activity. That is
  // not a bound: a one-off run of a half-selected 6T cell put Q storing 1 at 30.5 fC at tt, 27 C and at
  // 4.7 fC at ss, 125 C, against 9.3 and 6.6 fC in hold.
  function automatic real critical_charge(input string activity, input string target, input bit pair,
                                          input logic state);
    real held;

    held = pair ? pair_charge(target, state) : node_charge(target, state);
    if (activity == "hold" || !HARDENED && (activity == "half" || activity == "column"))
      return held;
    if (activity == "half")
      return half_charge(target, state);
    if (activity == "column")
      return column_charge(target, state);
    $fatal(1, "%m: no activity '%s'; a cell is in hold, half or column", activity);
    return 0.0;
  endfunction

  // STRIKES
  // A critical charge at QCRIT_RANGE_FC means the node survived the whole search, so it holds up to
  // that charge and anything above it is outside what the model knows.
  task automatic hit(input integer address, input integer bit_index, input string target, input real critical,
                     input real charge_fc, output bit upset);
    logic stored;

    upset = 1'b0;
    if (charge_fc < 0.0)
      $fatal(1, "%m: negative charge %.3f fC on %s", charge_fc, target);
    if (critical < 0.0)
      $fatal(1, "%m: the params file sets no critical charge for %s", target);

    stored = memory[address][bit_index];
    if ($isunknown(stored) || stuck_mask[address][bit_index])
      return;

    if (critical >= QCRIT_RANGE_FC && charge_fc > QCRIT_RANGE_FC)
      $fatal(1, "%m: %.3f fC on %s is beyond the %.1f fC range of its critical charge",
             charge_fc, target, QCRIT_RANGE_FC);
    if (critical < QCRIT_RANGE_FC && charge_fc >= critical) begin
      memory[address][bit_index] = ~stored;
      upset = 1'b1;
    end
  endtask

  task automatic check_word(input integer address);
    if (address < 0 || address >= WORDS)
      $fatal(1, "%m: no word %0d", address);
  endtask

  task automatic check_cell(input integer address, input integer bit_index);
    check_word(address);
    if (bit_index < 0 || bit_index >= BITS)
      $fatal(1, "%m: no bit %0d in a word", bit_index);
  endtask

  // activity is what the struck cell is doing: hold, half (half-selected in the written row) or column
  // (another row on a written column).
  task automatic strike_during(input integer address, input integer bit_index, input string activity,
                               input string node, input real charge_fc, output bit upset);
    check_cell(address, bit_index);
    hit(address, bit_index, {node, " in ", activity},
        critical_charge(activity, node, 1'b0, memory[address][bit_index]), charge_fc, upset);
  endtask

  task automatic strike_pair_during(input integer address, input integer bit_index, input string activity,
                                    input string pair, input real charge_fc, output bit upset);
    check_cell(address, bit_index);
    hit(address, bit_index, {pair, " in ", activity},
        critical_charge(activity, pair, 1'b1, memory[address][bit_index]), charge_fc, upset);
  endtask

  task automatic strike(input integer address, input integer bit_index, input string node, input real charge_fc,
                        output bit upset);
    strike_during(address, bit_index, "hold", node, charge_fc, upset);
  endtask

  task automatic strike_pair(input integer address, input integer bit_index, input string pair, input real charge_fc,
                             output bit upset);
    strike_pair_during(address, bit_index, "hold", pair, charge_fc, upset);
  endtask

  // FAULT INJECTION
  task automatic stick(input integer address, input integer bit_index, input bit value);
    check_cell(address, bit_index);
    stuck_mask[address][bit_index] = 1'b1;
    stuck_value[address][bit_index] = value;
    memory[address][bit_index] = value;
  endtask

  task automatic couple(input integer aggressor, input integer victim);
    check_word(aggressor);
    check_word(victim);
    victims[aggressor][victim] = 1'b1;
  endtask

  task automatic couple_bit(input integer aggressor, input integer aggressor_bit, input integer victim,
                            input integer victim_bit);
    check_cell(aggressor, aggressor_bit);
    check_cell(victim, victim_bit);
    if (aggressor == victim)
      $fatal(1, "%m: a bit coupling needs two words, got word %0d twice", aggressor);
    flips[aggressor * BITS + aggressor_bit][victim * BITS + victim_bit] = 1'b1;
  endtask

  // Only a write that changes a known bit inverts its victims, so the first write after power-up
  // triggers nothing.
  task automatic flip_coupled(input integer address, input logic [BITS-1:0] previous);
    integer word, bit_index;

    for (int aggressor_bit = 0; aggressor_bit < BITS; aggressor_bit++)
      if (flips[address * BITS + aggressor_bit] != '0
          && !$isunknown({previous[aggressor_bit], memory[address][aggressor_bit]})
          && previous[aggressor_bit] != memory[address][aggressor_bit])
        for (int position = 0; position < WORDS * BITS; position++)
          if (flips[address * BITS + aggressor_bit][position]) begin
            word = position / BITS;
            bit_index = position % BITS;
            if (!stuck_mask[word][bit_index])
              memory[word][bit_index] = ~memory[word][bit_index];
          end
  endtask

  task automatic clear_faults();
    for (int word = 0; word < WORDS; word++) begin
      stuck_mask[word] = '0;
      stuck_value[word] = '0;
      victims[word] = '0;
    end
    for (int position = 0; position < WORDS * BITS; position++)
      flips[position] = '0;
  endtask

endmodule
