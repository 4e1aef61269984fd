// pll_ctrl_regs: register block of metxpll (clk_ref domain, 8 addresses of 8 bits).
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
//   Writing N in search mode also restarts (a new target needs a new search).
//   The gain step's counts (pll_ctrl_seq's dcnt and ecnt, 8 bits each, the trim rule's inputs)
//   are not readable: 16 bits do not fit the spare bits (register 0 bits 7:4, 1 bits 7:3, 4 bits
//   7:4) without moving a field; the trim they give reads back in register 7.
//
// Ports
//   clk_ref, rst_n                      reference clock, asynchronous active-low reset
//   cfg_addr[2:0], cfg_wdata[7:0],
//   cfg_we, cfg_rdata[7:0]              the register port (cfg_rdata registered, 0 in reset)
//   st_band, st_locked, st_lock_lost,
//   st_cal_fail, st_en, st_pre,
//   st_state[2:0], st_trim[2:0]         status read back
//   p, mode, band_ovr, trim_ovr,
//   trim_ovr_en, lock_tol,
//   unlock_tol, lock_cnt, bias_wait     register values
//   restart, clear_lost                 one-cycle command pulses (registered)
//
// Sizes: each field as wide as the value it holds (p 4 bits as the divider's P3..P0 port, mode
// 2, band 5, trim 3 as pll_lpf's trim bus, thresholds and count 4, bias wait 8: up to 4080
// cycles, 82 us). The trim fields sit where the map had room: the override beside the band
// override, its enable beside the mode, the trim in use beside the state.
module pll_ctrl_regs (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [2:0] cfg_addr,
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
    output logic [3:0] p,
    output logic [1:0] mode,
    output logic [4:0] band_ovr,
    output logic [2:0] trim_ovr,
    output logic       trim_ovr_en,
    output logic [3:0] lock_tol,
    output logic [3:0] unlock_tol,
    output logic [3:0] lock_cnt,
    output logic [7:0] bias_wait,
    output logic       restart,
    output logic       clear_lost
);
  localparam logic [3:0] P_MAX     = 4'd6;   // N = 22
  localparam logic [7:0] WAIT_MIN  = 8'd7;   // 112 cycles, 2.24 us
  localparam logic [2:0] A_N = 3'd0, A_MODE = 3'd1, A_BAND = 3'd2, A_LOCKTOL = 3'd3,
                         A_LOCKCNT = 3'd4, A_BIASWAIT = 3'd5, A_STATUS = 3'd6, A_CONTROL = 3'd7;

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
    end else begin
      restart    <= 1'b0;
      clear_lost <= 1'b0;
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
          default: ;  // A_STATUS is read only
        endcase
      end
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      cfg_rdata <= 8'h00;
    end else begin
      case (cfg_addr)
        A_N:        cfg_rdata <= {4'h0, p};
        A_MODE:     cfg_rdata <= {5'h00, trim_ovr_en, mode};
        A_BAND:     cfg_rdata <= {trim_ovr, band_ovr};
        A_LOCKTOL:  cfg_rdata <= {unlock_tol, lock_tol};
        A_LOCKCNT:  cfg_rdata <= {4'h0, lock_cnt};
        A_BIASWAIT: cfg_rdata <= bias_wait;
        A_STATUS:   cfg_rdata <= {st_cal_fail, st_lock_lost, st_locked, st_band};
        default:    cfg_rdata <= {st_en, st_pre, st_trim, st_state};
      endcase
    end
  end
endmodule
