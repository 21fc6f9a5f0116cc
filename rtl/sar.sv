// Calibration logic of soktrimldo: trims the amplifier's offset at every enable, then holds the code.

module sar #(
  parameter int unsigned WAIT_CLKS = 12,  // VIN good for this many clocks before SEARCH
  parameter int unsigned REL_CLKS  = 24   // RELEASE length: soft-start ramp and settling
) (
  input  logic       clk,      // 1 MHz calibration clock
  input  logic       en,       // IP pin EN
  input  logic       bok,      // bias core carries current
  input  logic       vok,      // VIN good (asynchronous)
  input  logic       dec,      // latch decision: 1 keeps the trial bit
  input  logic       byp,      // test: trim held at mid-scale while high
  output logic [5:0] trim,     // to the trim DAC
  output logic [5:0] code,     // the code register (trim without byp)
  output logic       cal,      // inn <- VREF, pass gate held off
  output logic       ss,       // soft start (RELEASE only)
  output logic       lat_en,   // latch powered (SEARCH only)
  output logic       lat_clk,  // latch strobe, one clock a bit
  output logic       rdy       // loop closed on the found code
);

  localparam logic [5:0] MID = 6'b100000;
  localparam int unsigned CW = $clog2((WAIT_CLKS > REL_CLKS ? WAIT_CLKS : REL_CLKS) + 1);

  typedef enum logic [2:0] {
    S_OFF     = 3'd0,
    S_WAIT    = 3'd1,
    S_SEARCH  = 3'd2,
    S_RELEASE = 3'd3,
    S_RUN     = 3'd4
  } state_t;

  typedef enum logic [1:0] {
    PH_SET    = 2'd0,   // A: trial bit set
    PH_SETTLE = 2'd1,   // B
    PH_STROBE = 2'd2    // C: lat_clk high
  } phase_t;

  // RESET
  // Asserted asynchronously by en low (or bok low before RUN), released on the second clk edge.
  logic       arst_n;
  logic [1:0] rsync;
  logic       rst_n;

  // bok is ignored once RUN is reached: a bias dip must not restart the search without an EN edge
  assign arst_n = en & (bok | rdy);

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) rsync <= 2'b00;
    else         rsync <= {rsync[0], 1'b1};
  end

  assign rst_n = rsync[1];

  // VOK SYNCHRONISER
  logic [1:0] vsync;
  logic       vok_s;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) vsync <= 2'b00;
    else        vsync <= {vsync[0], vok};
  end

  assign vok_s = vsync[1];

  // STATE MACHINE
  // SEARCH takes three clocks a bit: set the trial bit, settle, strobe. dec is sampled at the edge
  // that ends the strobe, while lat_clk is still high and the latch holds its decision.
  state_t        state;
  phase_t        phase;
  logic [CW-1:0] cnt;    // WAIT and RELEASE clocks
  logic [5:0]    ptr;    // one-hot: the bit under trial

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_OFF;
      phase   <= PH_SET;
      cnt     <= '0;
      ptr     <= '0;
      code    <= MID;
      cal     <= 1'b1;
      ss      <= 1'b0;
      lat_en  <= 1'b0;
      lat_clk <= 1'b0;
      rdy     <= 1'b0;
    end else begin
      case (state)
        S_OFF: begin
          state <= S_WAIT;
          cnt   <= '0;
        end

        S_WAIT: begin
          if (!vok_s) begin
            cnt <= '0;
          end else if (cnt == CW'(WAIT_CLKS - 1)) begin
            state  <= S_SEARCH;
            phase  <= PH_SET;
            ptr    <= MID;
            code   <= MID;
            lat_en <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end

        S_SEARCH: begin
          case (phase)
            PH_SET: phase <= PH_SETTLE;
            PH_SETTLE: begin
              phase   <= PH_STROBE;
              lat_clk <= 1'b1;
            end
            default: begin  // PH_STROBE: decide this bit, set the next trial bit
              phase   <= PH_SET;
              lat_clk <= 1'b0;
              code    <= (dec ? code : (code & ~ptr)) | (ptr >> 1);
              ptr     <= ptr >> 1;
              if (ptr[0]) begin
                state  <= S_RELEASE;
                cnt    <= '0;
                cal    <= 1'b0;
                ss     <= 1'b1;
                lat_en <= 1'b0;
              end
            end
          endcase
        end

        S_RELEASE: begin
          if (cnt == CW'(REL_CLKS - 1)) begin
            state <= S_RUN;
            ss    <= 1'b0;
            rdy   <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end

        S_RUN: ;  // code frozen until reset

        default: state <= S_OFF;
      endcase
    end
  end

  assign trim = byp ? MID : code;

endmodule
