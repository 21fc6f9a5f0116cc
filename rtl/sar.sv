// Calibration logic of soktrimldo: trims the amplifier's offset at every enable and brown-out.

module sar #(
  parameter int unsigned WAIT_CLKS = 12,  // VIN good for this many clocks before SEARCH
  parameter int unsigned REL_CLKS  = 24   // RELEASE length: soft-start ramp and settling
) (
  input  logic       clk,      // 1 MHz calibration clock
  input  logic       en,       // IP pin EN
  input  logic       pok,      // power-on reset released (asynchronous)
  input  logic       bok,      // bias core carries current
  input  logic       vok,      // VIN good (asynchronous)
  input  logic       dec,      // latch decision: 1 keeps the trial bit
  input  logic       byp,      // test: trim held at mid-scale while high
  output logic [5:0] trim,     // to the trim DAC
  output logic [5:0] code,     // trim without byp
  output logic       cal,      // inn <- VREF
  output logic       pu,       // pass gate pulled to VIN (first calibration only)
  output logic       ss,       // soft start (RELEASE only)
  output logic       lat_en,   // latch powered (SEARCH only)
  output logic       lat_clk,  // latch strobe, one clock a bit
  output logic       rdy,      // loop closed on the found code, VIN good
  output logic       bo        // IP pin BO: brown-out or power-on reset since the last search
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

  state_t        state;
  phase_t        phase;
  logic [CW-1:0] cnt;       // WAIT and RELEASE clocks
  logic [5:0]    ptr;       // one-hot: the bit under trial
  logic [5:0]    held;      // code in force while the loop regulates
  logic          ready;
  logic          armed;     // RUN reached since the last reset
  logic          brown;     // VIN fell below the trip while armed
  logic          por_flag;  // pok fell while EN was high
  logic [5:0]    decided;   // code with the bit under trial decided
  logic          vok_s, brown_s, release_done;

  // RESET
  // pok and EN clear the synchroniser at once. bok clears it only until the first RUN, so that a
  // bias dip in RUN does not restart the search without an EN edge. armed has a reset of its own,
  // because a reset through rsync would close a loop through arst_n and rst_n.
  logic       arst_n, armed_rst_n, rst_n;
  logic [1:0] rsync;

  assign armed_rst_n = pok & en;
  assign arst_n      = armed_rst_n & (bok | armed);

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) rsync <= 2'b00;
    else         rsync <= {rsync[0], 1'b1};
  end

  assign rst_n = rsync[1];

  // armed_rst_n releases while rst_n still holds the state machine in OFF, where D is 0
  always_ff @(posedge clk or negedge armed_rst_n) begin
    if (!armed_rst_n)      armed <= 1'b0;
    else if (release_done) armed <= 1'b1;
  end

  // VOK SYNCHRONISER
  logic [1:0] vsync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) vsync <= 2'b00;
    else        vsync <= {vsync[0], vok};
  end

  assign vok_s = vsync[1];

  // BROWN-OUT FLAG
  // Set with no clock edge by vok low while armed, so that RDY drops with CLK stopped. The set
  // releases when vok rises, at any time, and D is 1 then, because the flag holds until the next
  // search ends. It is cleared at the first clock after a reset, long before armed can rise.
  logic brown_set;

  assign brown_set = ~rst_n | (armed & ~vok);

  always_ff @(posedge clk or posedge brown_set) begin
    if (brown_set)                    brown <= 1'b1;
    else if (!armed || release_done)  brown <= 1'b0;
  end

  // cleared with the flag, so that the copy of the old flag cannot restart the search from RUN
  logic [1:0] bsync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            bsync <= 2'b00;
    else if (release_done) bsync <= 2'b00;
    else                   bsync <= {bsync[0], brown};
  end

  assign brown_s = bsync[1];

  // POWER-ON FLAG
  // BO must follow whichever of pok low and EN low came last, with CLK stopped, so the flag is a
  // latch with reset: open while pok is low, cleared by EN low and, once pok is high, by armed.
  // Yosys folds a latch's reset into its gate and data, where the two race, so synthesis places
  // the kit's latch with reset instead.
  logic por_clear_n;

  assign por_clear_n = en & ~(armed & pok);

`ifdef SYNTHESIS
  sg13g2_dllrq_1 u_por_flag (.RESET_B(por_clear_n), .GATE_N(pok), .D(1'b1), .Q(por_flag));
`else
  always_latch begin
    if (!por_clear_n) por_flag = 1'b0;
    else if (!pok)    por_flag = 1'b1;
  end
`endif

  // STATE MACHINE
  // SEARCH takes three clocks a bit: set the trial bit, settle, strobe. dec is sampled at the edge
  // that ends the strobe, while lat_clk is still high and the latch holds its decision. code is
  // the trial code during SEARCH and the held code otherwise. A re-arm leaves the pass gate to
  // the amplifier's last level (pu low) and keeps cal low outside SEARCH.
  assign decided      = dec ? code : (code & ~ptr);
  assign release_done = (state == S_RELEASE) && vok_s && (cnt == CW'(REL_CLKS - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_OFF;
      phase   <= PH_SET;
      cnt     <= '0;
      ptr     <= '0;
      code    <= MID;
      held    <= MID;
      cal     <= 1'b1;
      pu      <= 1'b1;
      ss      <= 1'b0;
      lat_en  <= 1'b0;
      lat_clk <= 1'b0;
      ready   <= 1'b0;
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
            cal    <= 1'b1;
            pu     <= ~armed;
            lat_en <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end

        S_SEARCH, S_RELEASE: begin
          if (!vok_s) begin  // VIN low: no decision is kept
            state   <= S_WAIT;
            phase   <= PH_SET;
            cnt     <= '0;
            code    <= armed ? held : MID;
            cal     <= ~armed;
            pu      <= ~armed;
            ss      <= 1'b0;
            lat_en  <= 1'b0;
            lat_clk <= 1'b0;
          end else if (state == S_RELEASE) begin
            if (release_done) begin
              state <= S_RUN;
              ss    <= 1'b0;
              ready <= 1'b1;
            end else begin
              cnt <= cnt + 1'b1;
            end
          end else begin
            case (phase)
              PH_SET: phase <= PH_SETTLE;
              PH_SETTLE: begin
                phase   <= PH_STROBE;
                lat_clk <= 1'b1;
              end
              default: begin  // PH_STROBE: decide this bit, set the next trial bit
                phase   <= PH_SET;
                lat_clk <= 1'b0;
                code    <= decided | (ptr >> 1);
                ptr     <= ptr >> 1;
                if (ptr[0]) begin
                  state  <= S_RELEASE;
                  cnt    <= '0;
                  held   <= decided;
                  cal    <= 1'b0;
                  pu     <= 1'b0;
                  ss     <= 1'b1;
                  lat_en <= 1'b0;
                end
              end
            endcase
          end
        end

        S_RUN: begin  // code held until a brown-out re-arms
          if (brown_s) begin
            state <= S_WAIT;
            cnt   <= '0;
            ready <= 1'b0;
          end
        end

        default: state <= S_OFF;
      endcase
    end
  end

  // OUTPUTS
  assign trim = byp ? MID : code;
  assign rdy  = ready & ~brown;
  assign bo   = en & (por_flag | (brown & armed));

endmodule
