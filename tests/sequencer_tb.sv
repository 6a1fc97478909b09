// ==============================================================================
// sequencer_tb.sv : phase order and reset check of the sequencer
// ==============================================================================
//
// The kit's Verilog cells have no delay, so phases caused by one another share
// a time step; their order is taken from the order of events, which follows
// cause and effect. WLR is WLEN delayed by 0.5 ns, as the replica row. RBLR
// falls 0.2 ns after WLR in a read, as the replica bitline, and PCH_N
// restores it.

`timescale 1ns / 1ps

module sequencer_tb;

  // clock and inputs
  logic       CLK = 1'b0, RST_N = 1'b1, EN = 1'b0, SLEEP = 1'b0, WE = 1'b0;
  logic [4:0] ADDR = '0;
  logic [7:0] DIN  = '0;
  logic       WLR;
  logic       RBLR = 1'b1;
  logic       rblr_low = 1'b0;   // RBLR pulled low from outside: VDDA still rising, or a strike

  // outputs
  logic       READ, PCH_N, WLEN, WDEN, SAE, SAE_ROW, SLEEP_N, SEL0, SEL1;
  logic [3:0] A;
  logic [7:0] D;

  always #5 CLK = ~CLK;

  assign #0.5 WLR = WLEN;

  // replica bitline, discharged only while WLR and READ are both high
  always @(WLR or READ or PCH_N)
    if (!PCH_N)             RBLR <= #0.1 1'b1;
    else if (WLR && READ)   RBLR <= #0.2 1'b0;

  sequencer dut (
      .CLK, .RST_N, .EN, .SLEEP, .WE,
      .ADDR0(ADDR[0]), .ADDR1(ADDR[1]), .ADDR2(ADDR[2]), .ADDR3(ADDR[3]), .ADDR4(ADDR[4]),
      .DIN0(DIN[0]), .DIN1(DIN[1]), .DIN2(DIN[2]), .DIN3(DIN[3]),
      .DIN4(DIN[4]), .DIN5(DIN[5]), .DIN6(DIN[6]), .DIN7(DIN[7]),
      .WLR, .RBLR(RBLR & ~rblr_low), .READ, .PCH_N, .WLEN, .WDEN, .SAE, .SAE_ROW, .SLEEP_N,
      .A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]), .SEL0, .SEL1,
      .D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]),
      .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7])
  );

  // event log
  // Each phase edge gets the next sequence number and its time.
  typedef enum int {
    PCH_RISE, WDEN_RISE, WLEN_RISE, WLR_RISE, SAE_RISE,
    WLEN_FALL, WDEN_FALL, PCH_FALL, SAE_FALL, WLR_FALL,
    READ_RISE, READ_FALL, RBLR_RISE, RBLR_FALL, EVENTS
  } event_t;

  int  order [EVENTS];
  real moment[EVENTS];
  int  count [EVENTS];
  int  sequence_number = 0;
  int  failures = 0;

  function automatic void log(event_t which);
    sequence_number++;
    order[which]  = sequence_number;
    moment[which] = $realtime;
    count[which]++;
  endfunction

  always @(posedge PCH_N) log(PCH_RISE);
  always @(negedge PCH_N) log(PCH_FALL);
  always @(posedge WDEN)  log(WDEN_RISE);
  always @(negedge WDEN)  log(WDEN_FALL);
  always @(posedge WLEN)  log(WLEN_RISE);
  always @(negedge WLEN)  log(WLEN_FALL);
  always @(posedge WLR)   log(WLR_RISE);
  always @(negedge WLR)   log(WLR_FALL);
  always @(posedge SAE)   log(SAE_RISE);
  always @(negedge SAE)   log(SAE_FALL);
  always @(posedge READ)  log(READ_RISE);
  always @(negedge READ)  log(READ_FALL);
  always @(posedge RBLR)  log(RBLR_RISE);
  always @(negedge RBLR)  log(RBLR_FALL);

  // READ never high while a write drives the bitlines
  always @(posedge READ)
    check(WDEN !== 1'b1, "READ rose while WDEN was high");
  always @(posedge WDEN)
    check(READ !== 1'b1, "WDEN rose while READ was high");

  function automatic void clear_log();
    for (int i = 0; i < EVENTS; i++) begin
      order[i] = 0; moment[i] = 0.0; count[i] = 0;
    end
  endfunction

  // checks
  function automatic void check(bit condition, string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endfunction

  function automatic void precedes(event_t first, event_t second, string what);
    check(count[first] == 1 && count[second] == 1 && order[first] < order[second]
          && moment[first] <= moment[second], what);
  endfunction

  function automatic void idle(string when);
    check(PCH_N === 1'b0 && WLEN === 1'b0 && WDEN === 1'b0 && SAE === 1'b0 && READ === 1'b0,
          {"idle levels ", when});
  endfunction

  function automatic void known(string when);
    check((^{READ, PCH_N, WLEN, WDEN, SAE, SLEEP_N, A, SEL0, SEL1, D}) !== 1'bx,
          {"no unknown output ", when});
  endfunction

  // one clock cycle with inputs set in mid-cycle, away from the edge
  task automatic cycle(bit enable, bit write, logic [4:0] address, logic [7:0] data);
    @(negedge CLK);
    EN = enable; WE = write; ADDR = address; DIN = data;
    clear_log();
    @(posedge CLK);
    @(negedge CLK);
    // scramble the inputs after the access has started, with no access next
    EN = 1'b0; WE = ~write; ADDR = ~address; DIN = ~data;
    #4;
  endtask

  initial begin
    clear_log();

    // reset, asserted after time zero so that every register sees its edge
    #1 RST_N = 1'b0;
    #1;
    idle("in reset");
    known("in reset");
    check(SLEEP_N === 1'b1, "SLEEP_N high when awake");
    #20 RST_N = 1'b1;
    #1;
    idle("after reset");
    known("after reset");

    // activity of one write and one read, for a power estimate on request
    if ($test$plusargs("vcd")) begin
      $dumpfile("sequencer.vcd");
      $dumpvars(0, dut);
    end

    // write 0xA5 to word 0x13
    cycle(1'b1, 1'b1, 5'h13, 8'hA5);
    precedes(PCH_RISE,  WDEN_RISE, "write: WDEN after PCH_N");
    precedes(WDEN_RISE, WLEN_RISE, "write: WLEN after WDEN");
    precedes(WLEN_RISE, WLR_RISE,  "write: WLR after WLEN");
    precedes(WLR_RISE,  WLEN_FALL, "write: WLEN falls after WLR");
    precedes(WLEN_FALL, WDEN_FALL, "write: WDEN falls after WLEN");
    precedes(WLR_FALL,  WDEN_FALL, "write: WDEN falls after WLR");
    precedes(WDEN_FALL, PCH_FALL,  "write: PCH_N falls after WDEN");
    check(count[SAE_RISE] == 0, "write: no SAE");
    check(count[READ_RISE] == 0 && count[RBLR_FALL] == 0, "write: no READ, RBLR held high");
    check(moment[WLR_RISE] - moment[WLEN_RISE] > 0.49, "write: WLR from the replica delay");
    check(D === 8'hA5, "write: data captured");
    check(A === 4'h9 && SEL1 === 1'b1 && SEL0 === 1'b0, "write: address captured");
    idle("after the write");
    known("after the write");

    // read word 0x0C
    cycle(1'b1, 1'b0, 5'h0C, 8'h3C);
    precedes(PCH_RISE,  WLEN_RISE, "read: WLEN after PCH_N");
    precedes(WLEN_RISE, WLR_RISE,  "read: WLR after WLEN");
    precedes(PCH_RISE,  READ_RISE, "read: READ after PCH_N");
    precedes(READ_RISE, WLR_RISE,  "read: READ settled before WLR");
    precedes(WLR_RISE,  RBLR_FALL, "read: RBLR falls after WLR");
    precedes(RBLR_FALL, SAE_RISE,  "read: SAE from RBLR");
    check(moment[SAE_RISE] - moment[WLR_RISE] > 0.19, "read: SAE waits for the replica");
    precedes(SAE_RISE,  WLEN_FALL, "read: WLEN falls with SAE");
    precedes(WLEN_FALL, PCH_FALL,  "read: PCH_N falls after WLEN");
    precedes(WLR_FALL,  PCH_FALL,  "read: PCH_N falls after WLR");
    precedes(PCH_FALL,  SAE_FALL,  "read: SAE falls with the precharge");
    precedes(PCH_FALL,  RBLR_RISE, "read: RBLR restored by the precharge");
    precedes(PCH_FALL,  READ_FALL, "read: READ falls after the precharge returns");
    check(count[WDEN_RISE] == 0, "read: no WDEN");
    check(D === 8'hA5, "read: data held");
    check(A === 4'h6 && SEL0 === 1'b1 && SEL1 === 1'b0, "read: address captured");
    idle("after the read");
    if ($test$plusargs("vcd")) $finish;

    // read with EN low
    cycle(1'b0, 1'b0, 5'h1F, 8'hFF);
    check(count[PCH_RISE] == 0 && count[WLEN_RISE] == 0 && count[SAE_RISE] == 0
          && count[READ_RISE] == 0, "EN low: no access");
    check(A === 4'h6 && SEL0 === 1'b1 && D === 8'hA5, "EN low: registers held");

    // retention
    @(negedge CLK) SLEEP = 1'b1;
    #1 check(SLEEP_N === 1'b0, "SLEEP_N low in retention");
    cycle(1'b1, 1'b1, 5'h01, 8'h00);
    cycle(1'b1, 1'b0, 5'h02, 8'h00);
    check(count[PCH_RISE] == 0 && count[WDEN_RISE] == 0 && count[WLEN_RISE] == 0,
          "SLEEP: no access");
    check(A === 4'h6 && D === 8'hA5, "SLEEP: registers held");
    idle("in retention");
    @(negedge CLK) SLEEP = 1'b0;
    #1 check(SLEEP_N === 1'b1, "SLEEP_N high after retention");
    cycle(1'b0, 1'b0, 5'h00, 8'h00);

    // write then read
    cycle(1'b1, 1'b1, 5'h00, 8'h5A);
    check(count[WDEN_RISE] == 1 && count[WLEN_RISE] == 1 && D === 8'h5A,
          "second write");
    check(count[READ_RISE] == 0 && count[SAE_RISE] == 0, "second write: no READ, no SAE");
    cycle(1'b1, 1'b0, 5'h01, 8'h00);
    check(count[SAE_RISE] == 1 && count[WDEN_RISE] == 0 && count[WLEN_RISE] == 1
          && count[READ_RISE] == 1, "read after write");
    check(SEL1 === 1'b1 && A === 4'h0 && D === 8'h5A, "read after write: registers");
    idle("at the end");
    known("at the end");

    // RBLR low before the access, as while VDDA rises after VDD
    rblr_low = 1'b1;
    cycle(1'b1, 1'b1, 5'h03, 8'h11);
    check(count[SAE_RISE] == 0 && count[WLR_RISE] == 1 && count[WDEN_FALL] == 1 && count[PCH_FALL] == 1,
          "write with RBLR low: no SAE, the access ends");
    idle("after a write with RBLR low");
    cycle(1'b1, 1'b0, 5'h03, 8'h00);
    check(count[SAE_RISE] == 1 && count[WLEN_FALL] == 1 && count[PCH_FALL] == 1 && count[SAE_FALL] == 1,
          "read with RBLR low: the access ends");
    idle("after a read with RBLR low");
    rblr_low = 1'b0;

    // RBLR pulled low in mid-write, as by a strike on the replica bitline
    fork
      cycle(1'b1, 1'b1, 5'h04, 8'h22);
      begin
        @(posedge WLR);
        rblr_low = 1'b1;
        #0.3 rblr_low = 1'b0;
      end
    join
    check(count[SAE_RISE] == 0, "strike on RBLR in a write: no SAE");
    precedes(WLR_RISE, WLEN_FALL, "strike on RBLR in a write: WLEN falls after WLR");
    precedes(WLEN_FALL, WDEN_FALL, "strike on RBLR in a write: WDEN falls after WLEN");
    check(D === 8'h22, "strike on RBLR in a write: data captured");
    idle("after a strike on RBLR");

    // reset during retention
    @(negedge CLK) SLEEP = 1'b1;
    RST_N = 1'b0;
    #1;
    idle("in reset");
    check(D === 8'h00 && A === 4'h0 && SEL0 === 1'b1, "reset clears the registers");

    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS");
    $finish;
  end

endmodule
