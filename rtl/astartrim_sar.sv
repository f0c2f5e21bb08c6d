// Offset-trim search of the astartrim channel, which stops its own clock once done.
`timescale 1ns / 1ps

module astartrim_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    input  logic       clear,
    output logic       cal,
    output logic       fol,
    output logic       rst,
    output logic       lclk,
    output logic [5:0] t,
    output logic       ready
);
  // STATES
  localparam logic [2:0] S_IDLE = 3'd0;
  localparam logic [2:0] S_BIT = 3'd1;
  localparam logic [2:0] S_FINAL = 3'd2;
  localparam logic [2:0] S_SETTLE = 3'd3;
  localparam logic [2:0] S_DONE = 3'd4;

  localparam logic [5:0] CODE_MID = 6'b100000;

  // bit slot: two cycles of follower preset, one of reset, eight of integration
  localparam logic [4:0] LAST_PRESET = 5'd1;
  localparam logic [4:0] RESET_CYCLE = 5'd2;
  localparam logic [4:0] STROBE_CYCLE = 5'd10;

  logic       reset_n;       // en low or the power-on clear
  logic       en_s1, en_s2;  // synchroniser
  logic [2:0] state;
  logic [4:0] cyc;           // cycle inside a bit slot (0..10) or the settle (0..7)
  logic [2:0] bit_i;         // bit under trial, 5 down to 0
  logic       strobe;        // changes on the falling edge only
  logic       clock_enable;
  logic       gated_clock;   // clock of every flop

  // CLEAR
  // en low or the analog top's power-on clear, each asynchronous, clears every flop.
  assign reset_n = en && !clear;

  // CLOCK GATE
  // Closed on the done state's own outputs (ready high, switches off), so that any other state
  // met at power-up keeps its clock and returns to idle, and in idle while en is low. en rising
  // opens the gate at once, so the synchroniser sees it.
  assign clock_enable = (en || state != S_IDLE) && !(state == S_DONE && ready && !cal && !fol && !rst);

`ifdef SYNTHESIS
  // the kit's latch-and-AND gate, kept whole by the flow
  sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(clock_enable), .GCLK(gated_clock));
`else
  logic clock_open;          // latch, transparent while clk is low

  always_latch begin
    if (!clk) clock_open = clock_enable;
  end

  assign gated_clock = clk & clock_open;
`endif

  // SYNCHRONISER
  always_ff @(posedge gated_clock or negedge reset_n) begin
    if (!reset_n) begin
      en_s1 <= 1'b0;
      en_s2 <= 1'b0;
    end else begin
      en_s1 <= 1'b1;
      en_s2 <= en_s1;
    end
  end

  // SEARCH
  always_ff @(posedge gated_clock or negedge reset_n) begin
    if (!reset_n) begin
      state <= S_IDLE;
      cyc   <= 5'd0;
      bit_i <= 3'd5;
      t     <= CODE_MID;
      cal   <= 1'b0;
      fol   <= 1'b0;
      rst   <= 1'b0;
      ready <= 1'b0;
    end else begin
      case (state)
        S_IDLE: begin
          cal   <= 1'b0;
          fol   <= 1'b0;
          rst   <= 1'b0;
          ready <= 1'b0;
          t     <= CODE_MID;
          cyc   <= 5'd0;
          bit_i <= 3'd5;
          if (en_s2) begin
            // slot cycle 0 of bit 5: trial code 100000, follower preset
            state <= S_BIT;
            cal   <= 1'b1;
            fol   <= 1'b1;
          end
        end
        S_BIT: begin
          if (cyc == STROBE_CYCLE) begin
            // decision of the strobe: cmp = 1 (out above vref) keeps the bit
            cyc <= 5'd0;
            fol <= 1'b1;
            rst <= 1'b0;
            if (bit_i == 3'd0) begin
              t[0]  <= cmp;
              state <= S_FINAL;
            end else begin
              t[bit_i]        <= cmp;
              t[bit_i - 3'd1] <= 1'b1;
              bit_i           <= bit_i - 3'd1;
            end
          end else if (cyc > STROBE_CYCLE || bit_i > 3'd5) begin
            state <= S_IDLE;  // out of sequence
          end else begin
            cyc <= cyc + 5'd1;
            fol <= (cyc < LAST_PRESET);
            rst <= (cyc == RESET_CYCLE - 5'd1);
          end
        end
        S_FINAL: begin
          // one cycle of follower preset with the final code, then close the loop
          state <= S_SETTLE;
          cal   <= 1'b0;
          fol   <= 1'b0;
          rst   <= 1'b0;
          cyc   <= 5'd0;
        end
        S_SETTLE: begin
          if (cyc == 5'd7) begin
            state <= S_DONE;
            ready <= 1'b1;
          end else if (cyc > 5'd7) begin
            state <= S_IDLE;
          end else begin
            cyc <= cyc + 5'd1;
          end
        end
        // The gate passes no edge once done. An edge here means a done state with ready low or a
        // switch on, met only at power-up: out of sequence.
        S_DONE:  state <= S_IDLE;
        default: state <= S_IDLE;
      endcase
    end
  end

  // STROBE
  // The strobe covers the slot's last cycle: set at the falling edge inside the cycle before,
  // cleared at the falling edge inside the last, so lclk is high for the clock's high half only.
  always_ff @(negedge gated_clock or negedge reset_n) begin
    if (!reset_n) strobe <= 1'b0;
    else     strobe <= (state == S_BIT) && (cyc == STROBE_CYCLE - 5'd1);
  end

  assign lclk = gated_clock & strobe;
endmodule
