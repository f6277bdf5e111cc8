// Self-checking testbench of okavi_seq, for the RTL and (with GATE defined) the gate netlist
`timescale 1ns / 1ps

module okavi_seq_tb;

  localparam real PERIOD = 50.0;
  localparam real FIRST_EDGE = 25.0;
  localparam real SETTLE = 2.0;
  localparam int REPORTED = 20;
  localparam real TAILS_RISE = 140.0;
  localparam real TAILS_FALL = 200.0;

  logic EN;
  logic REF;
  wire  TAILS_ON;
  wire  bias_en;
  wire  amp_en;
  wire  lo_en;
  wire  ready;
  wire [3:0] outputs = {ready, lo_en, amp_en, bias_en};

  int failures;
  int unknown_outputs;
  int trials;
  int flop_toggles;
  int other_toggles;
  int watched_nets;
  bit idle;
  bit known_required;

  real risen_at [4];
  real fallen_at [4];
  int rises [4];

  // Tail flag as the bias block gives it with IBIAS present, or held by a test case
  logic tails_normal = 1'b0;
  logic tails_forced = 1'b0;
  bit   tails_held;
  assign TAILS_ON = tails_held ? tails_forced : tails_normal;

  always @(amp_en)
    if (amp_en === 1'b1) tails_normal <= #(TAILS_RISE) 1'b1;
    else                 tails_normal <= #(TAILS_FALL) 1'b0;

  okavi_seq dut (
    .EN(EN),
    .REF(REF),
    .TAILS_ON(TAILS_ON),
    .bias_en(bias_en),
    .amp_en(amp_en),
    .lo_en(lo_en),
    .ready(ready)
  );

  // Free-running REF, rising at 25 ns + k * 50 ns
  initial begin
    REF = 1'b0;
    #(FIRST_EDGE);
    forever begin
      REF = 1'b1;
      #(PERIOD / 2);
      REF = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Power-down toggle watch
`ifdef GATE
  `include "okavi_seq_watch.svh"
`else
  always @(dut.clock) if (idle) flop_toggles = flop_toggles + 1;
  always @(dut.sync) if (idle) flop_toggles = flop_toggles + 1;
  always @(dut.tails) if (idle) flop_toggles = flop_toggles + 1;
  always @(dut.count) if (idle) flop_toggles = flop_toggles + 1;
  always @(outputs) if (idle) flop_toggles = flop_toggles + 1;
  initial watched_nets = 5;
`endif

  // Output edges
  for (genvar i = 0; i < 4; i++) begin : edges
    always @(posedge outputs[i]) begin
      rises[i] = rises[i] + 1;
      risen_at[i] = $realtime;
      if (known_required && EN !== 1'b1) fail($sformatf("output %0d rose while EN was low", i));
    end
    always @(negedge outputs[i]) fallen_at[i] = $realtime;
  end

  // Unknown outputs once EN has been low
  always @(outputs or posedge REF or EN)
    if (known_required && $isunknown(outputs)) begin
      unknown_outputs = unknown_outputs + 1;
      if (unknown_outputs <= REPORTED) $display("%t unknown outputs %b", $realtime, outputs);
    end

  function automatic void fail(string message);
    failures = failures + 1;
    if (failures <= REPORTED) $display("%t FAIL trial %0d: %s", $realtime, trials, message);
  endfunction

  function automatic real cycles(real from, real to);
    return (to - from) / PERIOD;
  endfunction

  // Phase of a time after the last REF rising edge
  function automatic real phase(real at);
    real since = at - FIRST_EDGE;
    return since - PERIOD * $floor(since / PERIOD);
  endfunction

  // EN low for a while with REF running, checking that nothing toggles
  task automatic power_down(real length);
    real start = $realtime;
    EN = 1'b0;
    #(SETTLE);
    if (outputs !== 4'b0) fail($sformatf("outputs %b %0.1f ns after EN fell", outputs, SETTLE));
    flop_toggles = 0;
    other_toggles = 0;
    idle = 1'b1;
    #(length - SETTLE);
    idle = 1'b0;
    if (flop_toggles + other_toggles != 0)
      fail($sformatf("%0d flop or clock toggles and %0d other toggles in %0.0f ns with EN low",
                     flop_toggles, other_toggles, $realtime - start));
  endtask

  // Raise EN at a given time after a REF rising edge
  task automatic wake(real offset, output real raised);
    @(posedge REF);
    #(offset);
    foreach (rises[i]) rises[i] = 0;
    EN = 1'b1;
    raised = $realtime;
    trials = trials + 1;
  endtask

  // Output i rose once and on a REF edge; 0 when its count is wrong, so its timing is not read
  function automatic bit rose_once_on_edge(int i, string condition);
    if (rises[i] != 1) begin
      fail($sformatf("output %0d rose %0d times%s", i, rises[i], condition));
      return 0;
    end
    if (phase(risen_at[i]) > SETTLE)
      fail($sformatf("output %0d rose %0.2f ns after a REF edge", i, phase(risen_at[i])));
    return 1;
  endfunction

  // Each output once, in order, on a REF edge, 2-3 then 8, 8 and 4 cycles apart
  task automatic check_sequence(real raised);
    real tolerance = SETTLE / PERIOD;
    real gaps [4] = '{2.0, 8.0, 8.0, 4.0};
    real spacing;
    for (int i = 0; i < 4; i++) begin
      if (!rose_once_on_edge(i, "")) continue;
      spacing = cycles(i == 0 ? raised : risen_at[i - 1], risen_at[i]);
      if (i == 0 ? spacing < 2.0 - 1e-6 || spacing > 3.0 + tolerance
                 : spacing < gaps[i] - tolerance || spacing > gaps[i] + tolerance)
        fail($sformatf("output %0d after %0.3f cycles, expected %0.0f%s", i, spacing, gaps[i],
                       i == 0 ? " to 3" : ""));
    end
  endtask

  // Flag late: bias_en and amp_en as usual, lo_en on the third REF edge after the flag (the
  // second when the flag changes on an edge, which may or may not see it), ready 4 cycles on
  task automatic check_late(real raised, real arrived);
    real tolerance = SETTLE / PERIOD;
    real normal_step;
    real spacing;
    for (int i = 0; i < 4; i++)
      if (!rose_once_on_edge(i, " with the flag late")) return;

    spacing = cycles(raised, risen_at[0]);
    if (spacing < 2.0 - 1e-6 || spacing > 3.0 + tolerance)
      fail($sformatf("output 0 after %0.3f cycles, expected 2 to 3", spacing));
    spacing = cycles(risen_at[0], risen_at[1]);
    if (spacing < 8.0 - tolerance || spacing > 8.0 + tolerance)
      fail($sformatf("output 1 after %0.3f cycles, expected 8", spacing));

    normal_step = risen_at[1] + 8.0 * PERIOD;
    spacing = cycles(arrived, risen_at[2]);
    if (phase(arrived) < 1e-6 ? !near(risen_at[2], later(normal_step, arrived + 2.0 * PERIOD))
                                && !near(risen_at[2], later(normal_step, arrived + 3.0 * PERIOD))
                              : !near(risen_at[2], later(normal_step, arrived + 3.0 * PERIOD - phase(arrived))))
      fail($sformatf("output 2 %0.3f cycles after the flag arrived %0.2f ns after a REF edge",
                     spacing, phase(arrived)));
    spacing = cycles(risen_at[2], risen_at[3]);
    if (spacing < 4.0 - tolerance || spacing > 4.0 + tolerance)
      fail($sformatf("output 3 after %0.3f cycles, expected 4", spacing));
  endtask

  function automatic bit near(real at, real expected);
    return at > expected - SETTLE && at < expected + SETTLE;
  endfunction

  function automatic real later(real a, real b);
    return a > b ? a : b;
  endfunction

  // EN falling clears every output at once
  task automatic check_clear(real fell, logic [3:0] previous);
    real first = fell + 1e9;
    real last = fell;
    #(SETTLE);
    if (outputs !== 4'b0) fail($sformatf("outputs %b %0.1f ns after EN fell", outputs, SETTLE));
    for (int i = 0; i < 4; i++)
      if (previous[i]) begin
        first = fallen_at[i] < first ? fallen_at[i] : first;
        last = fallen_at[i] > last ? fallen_at[i] : last;
        if (fallen_at[i] < fell) fail($sformatf("output %0d fell previous EN", i));
      end
    if (previous != 0 && last - first > SETTLE)
      fail($sformatf("outputs %b fell %0.2f ns apart", previous, last - first));
  endtask

  // Drop EN now, check that every output clears at once, then stay powered down
  task automatic drop_enable(real length);
    logic [3:0] previous = outputs;
    real fell;
    EN = 1'b0;
    fell = $realtime;
    check_clear(fell, previous);
    power_down(length);
  endtask

  initial begin
    real raised;
    real arrived;
    static int late_edges [4] = '{6, 7, 9, 20};
    static real flag_low [3] = '{1.0, 5 * PERIOD, 20 * PERIOD};

    // Reset from an unknown EN
    EN = 1'bx;
    #(3 * PERIOD);
    EN = 1'b0;
    #(SETTLE / 2);
    known_required = 1'b1;
    power_down(4 * PERIOD);
    #1;
    if (watched_nets == 0) $fatal(1, "no flop or clock net to watch");

    // EN rising swept across one REF period, the edge included
    for (real offset = 0.0; offset < PERIOD; offset = offset + (offset < 1.0 ? 0.05 : 1.0)) begin
      wake(offset, raised);
      #(24 * PERIOD);
      check_sequence(raised);
      if (outputs !== 4'b1111) fail($sformatf("outputs %b at 24 cycles", outputs));
      @(posedge REF);
      #(phase(FIRST_EDGE + 13.0 + 7.0 * offset));
      drop_enable(4 * PERIOD);
    end

    // EN falling at every stage of the sequence, on and off REF edges
    for (real delay = 0.0; delay < 25 * PERIOD; delay = delay + 0.37 * PERIOD) begin
      wake(10.0, raised);
      #(delay);
      drop_enable(3 * PERIOD);
    end
    for (int edge_count = 1; edge_count <= 24; edge_count++) begin
      wake(10.0, raised);
      @(posedge REF);
      repeat (edge_count - 1) @(posedge REF);
      drop_enable(3 * PERIOD);
    end

    // A short EN low pulse restarts the sequence
    wake(30.0, raised);
    #(15 * PERIOD);
    EN = 1'b0;
    #1;
    EN = 1'b1;
    raised = $realtime;
    foreach (rises[i]) rises[i] = 0;
    if (outputs !== 4'b0) fail($sformatf("outputs %b after a 1 ns EN low pulse", outputs));
    #(24 * PERIOD);
    check_sequence(raised);
    power_down(3 * PERIOD);

    // Flag falling after lo_en and after READY, for a glitch, 5 cycles and 20 cycles
    // The test takes the flag over while it is high, so it never glitches at the handover.
    wake(10.0, raised);
    @(posedge lo_en);
    tails_forced = 1'b1;
    tails_held = 1'b1;
    @(posedge REF);
    #(12.0);
    tails_forced = 1'b0;
    #(2 * PERIOD);
    tails_forced = 1'b1;
    #(4 * PERIOD);
    check_sequence(raised);
    foreach (flag_low[j]) begin
      @(posedge REF);
      #(30.0);
      tails_forced = 1'b0;
      #(flag_low[j]);
      if (outputs !== 4'b1111) fail($sformatf("outputs %b with the flag low after READY", outputs));
      tails_forced = 1'b1;
      #(5 * PERIOD);
    end
    if (outputs !== 4'b1111 || rises[3] != 1) fail($sformatf("outputs %b after the flag returned", outputs));
    drop_enable(4 * PERIOD);

    // Flag late, its arrival swept across one REF period at several edges after amp_en
    foreach (late_edges[j])
      for (real offset = 0.0; offset < PERIOD; offset = offset + (offset < 1.0 ? 0.05 : 1.0)) begin
        tails_forced = 1'b0;
        wake(10.0, raised);
        @(posedge amp_en);
        repeat (late_edges[j]) @(posedge REF);
        #(offset);
        tails_forced = 1'b1;
        arrived = $realtime;
        #(10 * PERIOD);
        check_late(raised, arrived);
        drop_enable(4 * PERIOD);
      end

    // Flag absent for 60 cycles, then arriving
    tails_forced = 1'b0;
    wake(20.0, raised);
    #(60 * PERIOD);
    if (outputs !== 4'b0011 || rises[0] != 1 || rises[1] != 1)
      fail($sformatf("outputs %b after 60 cycles without the flag", outputs));
    @(posedge REF);
    #(17.0);
    tails_forced = 1'b1;
    arrived = $realtime;
    #(10 * PERIOD);
    check_late(raised, arrived);
    drop_enable(4 * PERIOD);

    // EN falling while the count waits for the flag, then a wake with the flag
    for (real delay = 19.3 * PERIOD; delay < 60 * PERIOD; delay = delay + 7.9 * PERIOD) begin
      tails_forced = 1'b0;
      wake(10.0, raised);
      #(delay);
      if (outputs !== 4'b0011) fail($sformatf("outputs %b while waiting for the flag", outputs));
      drop_enable(4 * PERIOD);
      wake(10.0, raised);
      @(posedge amp_en);
      #(TAILS_RISE);
      tails_forced = 1'b1;
      #(14 * PERIOD);
      check_sequence(raised);
      drop_enable(4 * PERIOD);
    end

    $display("trials = %0d", trials);
    $display("watched_nets = %0d", watched_nets);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
