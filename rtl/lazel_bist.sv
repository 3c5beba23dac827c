// March C- self-test controller for the 32-word by 8-bit Lazel macro.
module lazel_bist (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,            // pulse, taken while idle or done
  output logic       busy,
  output logic       done,
  output logic       fail,
  output logic [4:0] fail_addr,
  output logic       fail_background,  // 0 solid, 1 checkerboard
  output logic [2:0] fail_element,
  output logic [7:0] fail_bits,        // read word xor expected word
  output logic       mem_cs,
  output logic       mem_we,
  output logic [4:0] mem_addr,
  output logic [7:0] mem_din,
  input  logic [7:0] mem_dout
);

  // MARCH ELEMENTS
  localparam logic [2:0] W0_ANY   = 3'd0;  // any order (w0)
  localparam logic [2:0] R0W1_UP  = 3'd1;
  localparam logic [2:0] R1W0_UP  = 3'd2;
  localparam logic [2:0] R0W1_DN  = 3'd3;
  localparam logic [2:0] R1W0_DN  = 3'd4;
  localparam logic [2:0] R0_ANY   = 3'd5;  // any order (r0)

  localparam logic [4:0] LAST_ADDR = 5'd31;

  // SEQUENCER STATE
  logic       running;
  logic       draining;
  logic [2:0] element;
  logic       background;
  logic [4:0] addr;
  logic       second_op;  // the write of an (r, w) pair

  logic       op_write;
  logic       op_value;     // 0 is the background, 1 its inverse
  logic [7:0] op_word;
  logic       descending;

  // CURRENT OPERATION
  assign descending = (element == R0W1_DN) || (element == R1W0_DN);
  assign op_write   = (element == W0_ANY) || second_op;

  always_comb begin
    case (element)
      R0W1_UP, R0W1_DN: op_value = second_op;
      R1W0_UP, R1W0_DN: op_value = !second_op;
      default:          op_value = 1'b0;
    endcase
  end

  // Physical checkerboard: bit b of word a sits in row a[4:1], column 2b + a[0].
  assign op_word = {8{op_value ^ (background & (addr[1] ^ addr[0]))}};

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running    <= 1'b0;
      draining   <= 1'b0;
      element    <= W0_ANY;
      background <= 1'b0;
      addr       <= 5'd0;
      second_op  <= 1'b0;
    end else if (!running) begin
      draining <= 1'b0;
      if (start && !busy) begin
        running    <= 1'b1;
        element    <= W0_ANY;
        background <= 1'b0;
        addr       <= 5'd0;
        second_op  <= 1'b0;
      end
    end else if (element != W0_ANY && element != R0_ANY && !second_op) begin
      second_op <= 1'b1;
    end else begin
      second_op <= 1'b0;
      if (descending ? (addr != 5'd0) : (addr != LAST_ADDR)) begin
        addr <= descending ? addr - 5'd1 : addr + 5'd1;
      end else if (element != R0_ANY) begin
        element <= element + 3'd1;
        // Leaving R1W0_UP or R0W1_DN enters a down element, which starts at the top word.
        addr    <= (element == R1W0_UP || element == R0W1_DN) ? LAST_ADDR : 5'd0;
      end else if (!background) begin
        element    <= W0_ANY;
        background <= 1'b1;
        addr       <= 5'd0;
      end else begin
        running  <= 1'b0;
        draining <= 1'b1;
      end
    end
  end

  // MACRO INPUTS
  // Launched from the falling edge, so that they settle half a cycle before the rising edge that
  // starts the access and hold for half a cycle after it. A rising-edge register would change them
  // 0.12 to 0.2 ns after the edge at ff, inside the macro's 0.3 ns hold.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mem_cs   <= 1'b0;
      mem_we   <= 1'b0;
      mem_addr <= 5'd0;
      mem_din  <= 8'h00;
    end else begin
      mem_cs   <= running;
      mem_we   <= running && op_write;
      mem_addr <= addr;
      mem_din  <= op_word;
    end
  end

  // READ CHECK
  // The macro starts an access at the rising edge after the sequencer chose it, and these
  // registers take the read at that same edge. The word is valid 5 ns after the edge at worst and
  // held until the next read, so it is compared at the following rising edge, before a next read
  // can move it.
  logic       check_valid;  // the macro is reading this cycle
  logic [7:0] check_word;
  logic [4:0] check_addr;
  logic [2:0] check_element;
  logic       check_background;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_valid      <= 1'b0;
      check_word       <= 8'h00;
      check_addr       <= 5'd0;
      check_element    <= 3'd0;
      check_background <= 1'b0;
    end else begin
      check_valid <= running && !op_write;
      if (running && !op_write) begin
        check_word       <= op_word;
        check_addr       <= addr;
        check_element    <= element;
        check_background <= background;
      end
    end
  end

  // RESULTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy            <= 1'b0;
      done            <= 1'b0;
      fail            <= 1'b0;
      fail_addr       <= 5'd0;
      fail_background <= 1'b0;
      fail_element    <= 3'd0;
      fail_bits       <= 8'h00;
    end else begin
      if (start && !busy) begin
        busy            <= 1'b1;
        done            <= 1'b0;
        fail            <= 1'b0;
        fail_addr       <= 5'd0;
        fail_background <= 1'b0;
        fail_element    <= 3'd0;
        fail_bits       <= 8'h00;
      end else if (draining) begin
        busy <= 1'b0;
        done <= 1'b1;
      end

      // A word with unknown bits from the memory model must fail, so the match is the tested
      // branch and everything else, X included, falls to the mismatch.
      if (check_valid && !fail) begin
        if (mem_dout == check_word) begin
        end else begin
          fail            <= 1'b1;
          fail_addr       <= check_addr;
          fail_background <= check_background;
          fail_element    <= check_element;
          fail_bits       <= mem_dout ^ check_word;
        end
      end
    end
  end

endmodule
