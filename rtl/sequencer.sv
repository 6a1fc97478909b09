// ==============================================================================
// sequencer.sv : input registers and self-timed access phases
// ==============================================================================
//
// Phase order (Architecture, Section 4), every step caused by the one before:
//   read  : PCH_N up, READ up, WLEN up, WLR up, RBLR down, SAE up, WLEN down,
//           WLR down, then PCH_N, READ and SAE down
//   write : PCH_N up, WDEN up, WLEN up, WLR up, WLEN down, WLR down,
//           WDEN down, PCH_N down
// Every phase output is a kit gate of flags that rise in a known order and
// are cleared in a known order, so each changes once per access and carries
// no glitch. The access ends only once WLR is back low, so no wordline is
// still up when the write drivers release or the precharge returns, however
// slow the replica row. The falling edge of CLK is not used.

`timescale 1ns / 1ps

module sequencer #(
    parameter int WRITE_CELLS = 1  // sg13g2_dlygate4sd2_1 from WLR to WLEN fall
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic SLEEP,
    input  logic WE,
    input  logic ADDR0, ADDR1, ADDR2, ADDR3, ADDR4,
    input  logic DIN0, DIN1, DIN2, DIN3, DIN4, DIN5, DIN6, DIN7,
    input  logic WLR,
    input  logic RBLR,
    output logic READ,
    output logic PCH_N,
    output logic WLEN,
    output logic WDEN,
    output logic SAE,
    output logic SAE_ROW,
    output logic SLEEP_N,
    output logic A0, A1, A2, A3,
    output logic SEL0, SEL1,
    output logic D0, D1, D2, D3, D4, D5, D6, D7
);

  // retention
  assign SLEEP_N = ~SLEEP;

  // clock gates
  // An access clocks only the address and start registers; only a write
  // clocks the data and write registers.
  logic access, write_access, access_clock, write_clock;

  assign access       = EN & ~SLEEP;
  assign write_access = access & WE;

  (* keep *) sg13g2_lgcp_1 access_gate (.GCLK(access_clock), .CLK(CLK), .GATE(access));
  (* keep *) sg13g2_lgcp_1 write_gate  (.GCLK(write_clock),  .CLK(CLK), .GATE(write_access));

  // address registers
  // Held from one access to the next; the decoder gates them with WLEN.
  logic [4:0] address;

  always_ff @(posedge access_clock or negedge RST_N)
    if (!RST_N) address <= '0;
    else        address <= {ADDR4, ADDR3, ADDR2, ADDR1, ADDR0};

  assign {A3, A2, A1, A0} = address[4:1];
  assign SEL1 = address[0];
  assign SEL0 = ~address[0];

  // data registers
  logic [7:0] data;

  always_ff @(posedge write_clock or negedge RST_N)
    if (!RST_N) data <= '0;
    else        data <= {DIN7, DIN6, DIN5, DIN4, DIN3, DIN2, DIN1, DIN0};

  assign {D7, D6, D5, D4, D3, D2, D1, D0} = data;

  // start registers
  // Set by the enabled edge, cleared by the end of the access. The clear
  // lasts until the precharge driver, the decoder settle and the flags below
  // have reset, eight stages or more, so the start registers see a
  // full-width reset pulse even while CLK is still high.
  logic active, write, start_reset_n, finished;

  (* keep *) sg13g2_nor2b_1 start_reset (.Y(start_reset_n), .A(finished), .B_N(RST_N));

  always_ff @(posedge access_clock or negedge start_reset_n)
    if (!start_reset_n) active <= 1'b0;
    else                active <= 1'b1;

  always_ff @(posedge write_clock or negedge start_reset_n)
    if (!start_reset_n) write <= 1'b0;
    else                write <= 1'b1;

  // precharge release
  (* keep *) sg13g2_buf_4 precharge_driver (.X(PCH_N), .A(active));

  // decoder settle
  // Armed one delay cell after the precharge release; armed also holds the
  // sense and write-end flags in reset, so they clear only after it falls.
  logic armed;

  (* keep, dont_touch = "true" *)
  sg13g2_dlygate4sd1_1 settle_delay (.X(armed), .A(PCH_N));

  // write delay, writes only
  logic write_start, write_end, written;
  logic [WRITE_CELLS:0] write_tap;

  (* keep *) sg13g2_and2_1 write_delay_gate (.X(write_start), .A(WLR), .B(write));

  assign write_tap[0] = write_start;
  for (genvar i = 0; i < WRITE_CELLS; i++) begin : write_chain
    (* keep, dont_touch = "true" *)
    sg13g2_dlygate4sd2_1 delay (.X(write_tap[i+1]), .A(write_tap[i]));
  end
  assign write_end = write_tap[WRITE_CELLS];

  always_ff @(posedge write_end or negedge armed)
    if (!armed) written <= 1'b0;
    else        written <= 1'b1;

  // replica enable, reads only
  // Low from the edge of a write until armed falls: write is set before armed
  // rises, and written holds READ low after write clears at the access end.
  logic reading;

  (* keep *) sg13g2_nor2_1 read_gate   (.Y(reading), .A(write), .B(written));
  (* keep *) sg13g2_and2_1 read_driver (.X(READ), .A(armed), .B(reading));

  // sense enable
  // SAE = READ and (not RBLR or sensed): low outside a read, so a strike on
  // RBLR in a write or an RBLR still low while VDDA comes up cannot raise it,
  // and one stage from RBLR in a read. The flag holds SAE once RBLR is past
  // the threshold, until READ falls with armed.
  logic sensed, sensed_n, read_n;

  always_ff @(posedge SAE_ROW or negedge armed)
    if (!armed) sensed <= 1'b0;
    else        sensed <= 1'b1;

  assign sensed_n = ~sensed;

  (* keep *) sg13g2_inv_1    read_inverter (.Y(read_n), .A(READ));
  (* keep *) sg13g2_a21oi_2  sense_driver  (.Y(SAE), .A1(RBLR), .A2(sensed_n), .B1(read_n));

  // SAE back across the array
  // The threshold gate drives only the column's SAE driver beside it; this
  // buffer, also beside it, drives the route back to the decoder's select
  // gates and to the flag and window gates here.
  (* keep *) sg13g2_buf_4    row_sense_driver (.X(SAE_ROW), .A(SAE));

  // wordline enable
  // Falls when SAE or the write-end flag rises; in a write it waits for WDEN.
  logic window, interlock, wordline, wordline_off;

  (* keep *) sg13g2_nor2_1   window_gate     (.Y(window), .A(SAE_ROW), .B(written));
  (* keep *) sg13g2_nand2b_1 interlock_gate  (.Y(interlock), .A_N(WDEN), .B(write));
  (* keep *) sg13g2_and3_1   wordline_gate   (.X(wordline), .A(armed), .B(window), .C(interlock));
  (* keep *) sg13g2_buf_2    wordline_driver (.X(WLEN), .A(wordline));

  // wordline and replica both low
  (* keep *) sg13g2_nor2_1   wordline_off_gate (.Y(wordline_off), .A(WLEN), .B(WLR));

  // write drivers
  // Up after the decoder settle, down once WLEN and WLR have fallen after
  // the write delay.
  logic write_hold, write_drive;

  (* keep *) sg13g2_nand2_1  write_hold_gate  (.Y(write_hold), .A(written), .B(wordline_off));
  (* keep *) sg13g2_and3_1   write_drive_gate (.X(write_drive), .A(write), .B(armed), .C(write_hold));
  (* keep *) sg13g2_buf_2    write_driver     (.X(WDEN), .A(write_drive));

  // access end
  // After SAE and the wordline fall in a read, by then SAE has been high for
  // the replica fall and more; after WDEN has fallen in a write.
  logic write_done;

  (* keep *) sg13g2_nor2b_1 write_done_gate (.Y(write_done), .A(WDEN), .B_N(written));
  (* keep *) sg13g2_a21o_1  finish_gate     (.X(finished), .A1(sensed), .A2(wordline_off), .B1(write_done));

endmodule
