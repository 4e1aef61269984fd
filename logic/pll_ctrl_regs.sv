// pll_ctrl_regs: register block of metxpll (clk_ref domain, 16 addresses of 8 bits).
//
// What it does
//   A write (cfg_we high at a clk_ref edge) stores cfg_wdata at cfg_addr; a read is registered:
//   cfg_rdata shows the register at cfg_addr one clk_ref edge later. Every register reads back
//   the value the logic uses (a value out of range is stored as its nearest legal value). Bits
//   not listed read 0.
//     addr  name      bits                      reset        use
//     0     N         [3:0] p, N = 16 + p       4 (N = 20)   divider setting; p above 6 is
//                                                            stored as 6 (N = 22, the largest
//                                                            the specification asks)
//     1     MODE      [1:0] mode                0 (off)      0 off, 1 search, 2 track, 3 hold band;
//                                                            a write restarts the sequencer
//                     [2] trim override enable  0            1: the trim is register 2's trim
//                                                            field (live), 0: the rule's
//     2     BAND      [4:0] band override       16           the band of hold band mode
//                     [7:5] trim override       0            the loop-gain trim while register 1
//                                                            bit 2 is set (0..7, larger R up;
//                                                            0 = every pll_lpf unit in)
//     3     LOCKTOL   [3:0] lock_tol            1            feedback cycles gained or lost that
//                                                            a run to lock may hold
//                     [7:4] unlock_tol          4            cycles slipped since lock beyond
//                                                            which lock is lost
//     4     LOCKCNT   [3:0] lock_cnt            8            length of the run to lock, in
//                                                            windows of 32 cycles; 0 is stored as 1
//     5     BIASWAIT  [7:0] bias wait / 16      8 (128       reference cycles of the bias wait, in
//                           cycles              cycles)      units of 16; below 7 (112 cycles,
//                                                            2.24 us) is stored as 7
//     6     STATUS    [4:0] band, [5] locked,   0x10         read only; writes are ignored
//                     [6] lock_lost, [7] cal_fail
//     7     CONTROL   read: [2:0] sequencer     0x00         write: bit 0 = 1 clears lock_lost,
//                     state, [5:3] trim in                   bit 1 = 1 restarts the sequencer in
//                     use, [6] pre, [7] en                   the present mode; reads the state
//                                                            and the trim pll_lpf gets (reset 0)
//     8     FRAC_LO   [7:0] F[7:0]          0            the fraction's low byte: a write stages
//                                                            it; it takes effect with the next
//                                                            FRAC_HI write (reads the F in use)
//     9     FRAC_HI   [7:0] F[15:8]         0            a write sets F = {this byte, the staged
//                                                            low byte}: N.F = N + F / 65536
//     10    FMODE     [0] frac on           0            1: fractional-N mode (the modulator sets
//                                                            P4..P0, the DTC code follows its error)
//                     [1] spread on         0            spread spectrum (fractional mode only)
//                     [2] dither on         1            the modulator's LSB dither
//                     [3] gain override     0            1: the DTC gain is held at registers
//                                                            11-12, 0: the calibration's
//                     [4] calibration runs  -            read only (locked, fractional, no
//                                                            override)
//                     [5] fine step         -            read only: the calibration's fine step
//     11    GAIN_LO   [5:0] G[5:0]          0            the DTC gain G = 64 g (g codes per
//     12    GAIN_HI   [6:0] G[12:6]         28           oscillator period): a GAIN_LO write stages
//                                                            its bits, a GAIN_HI write sets G =
//                                                            {this byte, the staged bits} (the
//                                                            calibration's start value, and the
//                                                            override's value) and restarts the
//                                                            calibration from it; reads: the G in
//                                                            use (a GAIN_HI read also takes G's low
//                                                            bits into GAIN_LO's read, so read
//                                                            GAIN_HI, then GAIN_LO, for one value)
//     13    SSCAMP    [7:0] amplitude       45 (0.45 %)  spread depth in 0.01 % of N.F, stored
//                                                            within 40..50 (0.40..0.50 %)
//     14    DTC       [6:0] code in use     -            read only: the DTC code now
//     15    -         reads 0                            (none)
//   Writing N in search mode also restarts (a new target needs a new search), and so do a FRAC_HI
//   write and an FMODE write that changes frac on.
//   The gain step's counts (pll_ctrl_seq's dcnt and ecnt, 8 bits each, the trim rule's inputs)
//   are not readable: 16 bits do not fit the spare bits (register 0 bits 7:4, 1 bits 7:3, 4 bits
//   7:4) without moving a field; the trim they give reads back in register 7.
//
// Ports
//   clk_ref, rst_n                      reference clock, asynchronous active-low reset
//   cfg_addr[3:0], cfg_wdata[7:0],
//   cfg_we, cfg_rdata[7:0]              the register port (cfg_rdata registered, 0 in reset)
//   st_band, st_locked, st_lock_lost,
//   st_cal_fail, st_en, st_pre,
//   st_state[2:0], st_trim[2:0]         status read back
//   st_gain[12:0], st_dtc[6:0],
//   st_cal_run, st_cal_fine             the fractional logic's status read back
//   p, mode, band_ovr, trim_ovr,
//   trim_ovr_en, lock_tol,
//   unlock_tol, lock_cnt, bias_wait     register values
//   frac, frac_on, spread_on, dither_on,
//   gain_ovr_en, gain_reg, ssc_amp      the fractional mode's register values
//   restart, clear_lost, gain_load      one-cycle command pulses (registered; gain_load on a
//                                       GAIN_HI write and with every restart)
//
// Sizes: each field as wide as the value it holds (p 4 bits as the divider's P3..P0 port, mode
// 2, band 5, trim 3 as pll_lpf's trim bus, thresholds and count 4, bias wait 8: up to 4080
// cycles, 82 us). The trim fields sit where the map had room: the override beside the band
// override, its enable beside the mode, the trim in use beside the state. The fractional mode's
// fields have addresses 8..14 of their own: F 16 bits as the modulator's fraction, G 13 bits
// (7 integer, 6 fractional: the calibration's resolution, pll_ctrl_frac), the amplitude 8 bits.
module pll_ctrl_regs (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [3:0] cfg_addr,
    input  logic [7:0] cfg_wdata,
    input  logic       cfg_we,
    output logic [7:0] cfg_rdata,
    input  logic [4:0] st_band,
    input  logic       st_locked,
    input  logic       st_lock_lost,
    input  logic       st_cal_fail,
    input  logic       st_en,
    input  logic       st_pre,
    input  logic [2:0] st_state,
    input  logic [2:0] st_trim,
    input  logic [12:0] st_gain,
    input  logic [6:0] st_dtc,
    input  logic       st_cal_run,
    input  logic       st_cal_fine,
    output logic [3:0] p,
    output logic [1:0] mode,
    output logic [4:0] band_ovr,
    output logic [2:0] trim_ovr,
    output logic       trim_ovr_en,
    output logic [3:0] lock_tol,
    output logic [3:0] unlock_tol,
    output logic [3:0] lock_cnt,
    output logic [7:0] bias_wait,
    output logic [15:0] frac,
    output logic       frac_on,
    output logic       spread_on,
    output logic       dither_on,
    output logic       gain_ovr_en,
    output logic [12:0] gain_reg,
    output logic [7:0] ssc_amp,
    output logic       restart,
    output logic       clear_lost,
    output logic       gain_load
);
  localparam logic [3:0] P_MAX     = 4'd6;   // N = 22
  localparam logic [7:0] WAIT_MIN  = 8'd7;   // 112 cycles, 2.24 us
  localparam logic [7:0] AMP_MIN   = 8'd40;  // 0.40 %
  localparam logic [7:0] AMP_MAX   = 8'd50;  // 0.50 %
  localparam logic [3:0] A_N = 4'd0, A_MODE = 4'd1, A_BAND = 4'd2, A_LOCKTOL = 4'd3,
                         A_LOCKCNT = 4'd4, A_BIASWAIT = 4'd5, A_STATUS = 4'd6, A_CONTROL = 4'd7,
                         A_FRAC_LO = 4'd8, A_FRAC_HI = 4'd9, A_FMODE = 4'd10, A_GAIN_LO = 4'd11,
                         A_GAIN_HI = 4'd12, A_SSCAMP = 4'd13, A_DTC = 4'd14;
  logic [7:0] frac_lo_st;   // FRAC_LO's staged byte
  logic [5:0] gain_lo_st;   // GAIN_LO's staged bits
  logic [5:0] gain_lo_rd;   // G's low bits taken by a GAIN_HI read

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      p          <= 4'd4;
      mode       <= 2'd0;
      band_ovr   <= 5'd16;
      trim_ovr   <= 3'd0;
      trim_ovr_en <= 1'b0;
      lock_tol   <= 4'd1;
      unlock_tol <= 4'd4;
      lock_cnt   <= 4'd8;
      bias_wait  <= 8'd8;
      restart    <= 1'b0;
      clear_lost <= 1'b0;
      frac       <= 16'h0000;
      frac_lo_st <= 8'h00;
      frac_on    <= 1'b0;
      spread_on  <= 1'b0;
      dither_on  <= 1'b1;
      gain_ovr_en <= 1'b0;
      gain_reg   <= 13'd1792;   // 28.0 codes per period
      gain_lo_st <= 6'd0;
      ssc_amp    <= 8'd45;
      gain_load  <= 1'b0;
    end else begin
      restart    <= 1'b0;
      clear_lost <= 1'b0;
      gain_load  <= restart;   // the calibration starts again after every restart
      if (cfg_we) begin
        case (cfg_addr)
          A_N: begin
            p <= (cfg_wdata[3:0] > P_MAX) ? P_MAX : cfg_wdata[3:0];
            if (mode == 2'd1) restart <= 1'b1;
          end
          A_MODE: begin
            mode        <= cfg_wdata[1:0];
            trim_ovr_en <= cfg_wdata[2];
            restart     <= 1'b1;
          end
          A_BAND: begin
            band_ovr <= cfg_wdata[4:0];
            trim_ovr <= cfg_wdata[7:5];
          end
          A_LOCKTOL: begin
            lock_tol   <= cfg_wdata[3:0];
            unlock_tol <= cfg_wdata[7:4];
          end
          A_LOCKCNT:  lock_cnt  <= (cfg_wdata[3:0] == 4'd0) ? 4'd1 : cfg_wdata[3:0];
          A_BIASWAIT: bias_wait <= (cfg_wdata < WAIT_MIN) ? WAIT_MIN : cfg_wdata;
          A_CONTROL: begin
            clear_lost <= cfg_wdata[0];
            restart    <= cfg_wdata[1];
          end
          A_FRAC_LO: frac_lo_st <= cfg_wdata;
          A_FRAC_HI: begin
            frac <= {cfg_wdata, frac_lo_st};
            if (mode == 2'd1) restart <= 1'b1;
          end
          A_FMODE: begin
            frac_on     <= cfg_wdata[0];
            spread_on   <= cfg_wdata[1];
            dither_on   <= cfg_wdata[2];
            gain_ovr_en <= cfg_wdata[3];
            if (mode == 2'd1 && cfg_wdata[0] != frac_on) restart <= 1'b1;
          end
          A_GAIN_LO: gain_lo_st <= cfg_wdata[5:0];
          A_GAIN_HI: begin
            gain_reg  <= {cfg_wdata[6:0], gain_lo_st};
            gain_load <= 1'b1;
          end
          A_SSCAMP: ssc_amp <= (cfg_wdata < AMP_MIN) ? AMP_MIN :
                               (cfg_wdata > AMP_MAX) ? AMP_MAX : cfg_wdata;
          default: ;  // A_STATUS and A_DTC are read only
        endcase
      end
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      cfg_rdata  <= 8'h00;
      gain_lo_rd <= 6'd0;
    end else begin
      if (cfg_addr == A_GAIN_HI) gain_lo_rd <= st_gain[5:0];
      case (cfg_addr)
        A_N:        cfg_rdata <= {4'h0, p};
        A_MODE:     cfg_rdata <= {5'h00, trim_ovr_en, mode};
        A_BAND:     cfg_rdata <= {trim_ovr, band_ovr};
        A_LOCKTOL:  cfg_rdata <= {unlock_tol, lock_tol};
        A_LOCKCNT:  cfg_rdata <= {4'h0, lock_cnt};
        A_BIASWAIT: cfg_rdata <= bias_wait;
        A_STATUS:   cfg_rdata <= {st_cal_fail, st_lock_lost, st_locked, st_band};
        A_CONTROL:  cfg_rdata <= {st_en, st_pre, st_trim, st_state};
        A_FRAC_LO:  cfg_rdata <= frac[7:0];
        A_FRAC_HI:  cfg_rdata <= frac[15:8];
        A_FMODE:    cfg_rdata <= {2'b00, st_cal_fine, st_cal_run, gain_ovr_en, dither_on, spread_on,
                                  frac_on};
        A_GAIN_LO:  cfg_rdata <= {2'b00, gain_lo_rd};
        A_GAIN_HI:  cfg_rdata <= {1'b0, st_gain[12:6]};
        A_SSCAMP:   cfg_rdata <= ssc_amp;
        A_DTC:      cfg_rdata <= {1'b0, st_dtc};
        default:    cfg_rdata <= 8'h00;
      endcase
    end
  end
endmodule
