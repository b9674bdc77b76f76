module weat_ctrl #(
    parameter int CLOCKS_PER_BIT = 1,
    parameter int WAIT_CLOCKS = 7,
    parameter int SETTLE_CLOCKS = 4,
    // The buffer's input filter is released 7 clocks (3.5 us) before READY at every setting. Its longest
    // time constant, 0.88 us with res and cap high at 125 C, must pass about 4 times so that the noise
    // sampled at the release has decayed by READY. An earlier release would come before the extractor
    // has settled at one clock a bit.
    parameter int RELEASE_CLOCKS = 7
) (
    input  logic       clk,
    input  logic       en,
    input  logic       sign,
    output logic       en_analog,
    output logic       cal,
    output logic       filt,
    output logic       eq,
    output logic [6:0] trim,
    output logic       ready
);

  typedef enum logic [1:0] {
    WAIT,
    SEARCH,
    SETTLE,
    DONE
  } phase_t;

  localparam int COUNT_WIDTH = 5;

  // en low clears at once; the release waits for two clock edges
  logic enable_meta;
  logic enable_sync;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  assign en_analog = enable_sync;

  // wake sequence
  phase_t phase;
  logic [COUNT_WIDTH-1:0] count;
  logic [2:0] bit_index;
  logic last_clock;
  logic illegal;

  assign last_clock = (count == '0);

  // a count above its phase's load, or bit 7 in the search, can only come from an upset
  always_comb begin
    case (phase)
      WAIT:    illegal = (count > COUNT_WIDTH'(WAIT_CLOCKS - 1));
      SEARCH:  illegal = (count > COUNT_WIDTH'(CLOCKS_PER_BIT - 1)) || (bit_index == 3'd7);
      SETTLE:  illegal = (count > COUNT_WIDTH'(SETTLE_CLOCKS - 1));
      default: illegal = 1'b0;
    endcase
  end

  // en low clears at once, and the flops stay cleared until the synchroniser lets go on a clock edge.
  // A rise of en inside a flop's removal window can therefore only load the cleared state again.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      phase     <= WAIT;
      count     <= COUNT_WIDTH'(WAIT_CLOCKS - 1);
      bit_index <= 3'd6;
      trim      <= '0;
      cal       <= 1'b0;
      ready     <= 1'b0;
    end else if (!enable_sync || illegal) begin
      phase     <= WAIT;
      count     <= COUNT_WIDTH'(WAIT_CLOCKS - 1);
      bit_index <= 3'd6;
      trim      <= '0;
      cal       <= 1'b0;
      ready     <= 1'b0;
    end else begin
      count <= count - 1'b1;

      case (phase)
        WAIT: begin
          if (last_clock) begin
            phase     <= SEARCH;
            count     <= COUNT_WIDTH'(CLOCKS_PER_BIT - 1);
            bit_index <= 3'd6;
            trim      <= 7'b1000000;
            cal       <= 1'b1;
          end
        end

        // sign high: the buffer output sits below the inverter threshold, so the trial code is still low
        SEARCH: begin
          if (last_clock) begin
            trim[bit_index] <= sign;
            count <= COUNT_WIDTH'(CLOCKS_PER_BIT - 1);
            if (bit_index == 3'd0) begin
              phase <= SETTLE;
              count <= COUNT_WIDTH'(SETTLE_CLOCKS - 1);
              cal   <= 1'b0;
            end else begin
              trim[bit_index-1] <= 1'b1;
              bit_index <= bit_index - 1'b1;
            end
          end
        end

        SETTLE: begin
          if (last_clock) begin
            phase <= DONE;
            ready <= 1'b1;
          end
        end

        DONE: count <= count;

        // reached only if synthesis re-encodes the phase; restart rather than hold
        default: begin
          phase <= WAIT;
          count <= COUNT_WIDTH'(WAIT_CLOCKS - 1);
          cal   <= 1'b0;
          ready <= 1'b0;
        end
      endcase
    end
  end

  // filter release, RELEASE_CLOCKS edges before the edge that raises ready
  localparam int RELEASE_IN_SEARCH = RELEASE_CLOCKS - SETTLE_CLOCKS;
  localparam bit RELEASE_IN_SETTLE = RELEASE_IN_SEARCH < 0;
  localparam int RELEASE_BIT = RELEASE_IN_SETTLE ? 0 : RELEASE_IN_SEARCH / CLOCKS_PER_BIT;
  localparam int RELEASE_COUNT = RELEASE_IN_SETTLE ? RELEASE_CLOCKS : RELEASE_IN_SEARCH % CLOCKS_PER_BIT;

  logic release_now;

  assign release_now = RELEASE_IN_SETTLE ? (phase == SETTLE && count == COUNT_WIDTH'(RELEASE_COUNT))
                     : (phase == SEARCH && bit_index == 3'(RELEASE_BIT) && count == COUNT_WIDTH'(RELEASE_COUNT));

  always_ff @(posedge clk or negedge en) begin
    if (!en) filt <= 1'b0;
    else if (!enable_sync || illegal) filt <= 1'b0;
    else if (release_now) filt <= 1'b1;
  end

  // Bit-start pulse: high for the clock's high phase after each edge that sets a new trial code with cal
  // high, the first trial's included and the last bit's decision not, because that edge drops cal. The
  // buffer clears its memory of the previous trial in it. The arm latch is transparent while clk is low,
  // so the gate never glitches and an upset late in the low phase still reaches it, and en low clears it.
  logic eq_next;
  logic eq_arm;

  assign eq_next = enable_sync && !illegal && last_clock
                 && (phase == WAIT || (phase == SEARCH && bit_index != 3'd0));

  always_latch begin
    if (!en) eq_arm <= 1'b0;
    else if (!clk) eq_arm <= eq_next;
  end

  assign eq = clk & eq_arm;

endmodule
