// Every power-up state of okavi_seq's eleven flops with EN held high, on the RTL
`timescale 1ns / 1ps

module okavi_seq_powerup_tb;

  localparam real PERIOD = 50.0;
  localparam real TAILS_RISE = 140.0;
  localparam int EDGES = 40;
  localparam int STATES = 2048;

  // Leads of the sequence from reset, in REF edges: READY 20 after bias_en, 12 after amp_en,
  // 4 after lo_en, and 6 after the first edge that sees TAILS_ON
  localparam int BIAS_LEAD = 20;
  localparam int AMP_LEAD = 12;
  localparam int LO_LEAD = 4;
  localparam int TAILS_LEAD = 6;

  logic EN = 1'b1;
  logic REF = 1'b0;
  wire  TAILS_ON;
  wire  bias_en;
  wire  amp_en;
  wire  lo_en;
  wire  ready;

  int legal_states;
  int early_ready;
  int ready_at_power_up;
  int out_of_order;
  int stuck;
  int stuck_with_ready;
  int normal;
  logic [10:0] bits;

  // Tail flag, high from the start or following amp_en once the state is loaded
  bit following;
  bit loaded;
  wire tails_late;
  assign #(TAILS_RISE, 0) tails_late = amp_en && loaded;
  assign TAILS_ON = following ? tails_late : 1'b1;

  okavi_seq dut (
    .EN(EN),
    .REF(REF),
    .TAILS_ON(TAILS_ON),
    .bias_en(bias_en),
    .amp_en(amp_en),
    .lo_en(lo_en),
    .ready(ready)
  );

  always #(PERIOD / 2) REF = ~REF;

  // States that the sequence passes through from reset with EN high and TAILS_ON rising once,
  // at any time. The flag's synchroniser never runs ahead of EN's, and lo_en needs it set.
  function automatic bit is_legal(logic [10:0] state);
    logic [1:0] sync = state[5:4];
    logic [1:0] tails = state[10:9];
    if (sync == 2'b10 || tails == 2'b10 || (tails & ~sync) != 0) return 0;
    case (state[3:0])
      4'b0000: return state[8:6] == 0;
      4'b0001, 4'b0011: return sync == 2'b11;
      4'b0111: return sync == 2'b11 && tails == 2'b11 && state[8:6] < 4;
      4'b1111: return sync == 2'b11 && tails == 2'b11 && state[8:6] == 4;
      default: return 0;
    endcase
  endfunction

  initial begin
    for (int pass = 0; pass < 2; pass++) begin
      string prefix;
      prefix = pass == 0 ? "" : "following_";
      following = pass == 1;
      legal_states = 0;
      early_ready = 0;
      ready_at_power_up = 0;
      out_of_order = 0;
      stuck = 0;
      stuck_with_ready = 0;
      normal = 0;

      for (int state = 0; state < STATES; state++) begin
        int first [4];
        int tails_edge;
        int ready_edge;
        bit order_broken;
        bit early;

        // Load the state while REF is low, as a power-up would leave it
        bits = state[10:0];
        @(negedge REF);
        #(PERIOD / 4);
        loaded = 1'b0;
        force dut.bias_en = bits[0];
        force dut.amp_en = bits[1];
        force dut.lo_en = bits[2];
        force dut.ready = bits[3];
        force dut.sync = bits[5:4];
        force dut.count = bits[8:6];
        force dut.tails = bits[10:9];
        #1;
        release dut.bias_en;
        release dut.amp_en;
        release dut.lo_en;
        release dut.ready;
        release dut.sync;
        release dut.count;
        release dut.tails;
        loaded = 1'b1;

        // Edge at which each output is first high, 0 for high at power-up
        foreach (first[i]) first[i] = -1;
        tails_edge = -1;
        order_broken = 0;
        for (int edge_count = 0; edge_count <= EDGES; edge_count++) begin
          if (edge_count > 0) begin
            @(posedge REF);
            if (TAILS_ON && tails_edge < 0) tails_edge = edge_count;
            #1;
          end
          if (bias_en && first[0] < 0) first[0] = edge_count;
          if (amp_en && first[1] < 0) first[1] = edge_count;
          if (lo_en && first[2] < 0) first[2] = edge_count;
          if (ready && first[3] < 0) first[3] = edge_count;
          if ((amp_en && !bias_en) || (lo_en && !amp_en) || (ready && !lo_en)) order_broken = 1;
        end

        ready_edge = first[3];
        early = ready_edge >= 0 && (first[0] < 0 || ready_edge - first[0] < BIAS_LEAD
                                    || first[1] < 0 || ready_edge - first[1] < AMP_LEAD
                                    || first[2] < 0 || ready_edge - first[2] < LO_LEAD
                                    || tails_edge < 0 || ready_edge - tails_edge < TAILS_LEAD);

        if (is_legal(bits)) legal_states++;
        if (ready_edge == 0) ready_at_power_up++;
        if (early) early_ready++;
        if (order_broken) out_of_order++;
        if ({ready, lo_en, amp_en, bias_en} != 4'b1111) begin
          stuck++;
          if (ready) stuck_with_ready++;
        end
        if (!early && !order_broken && {ready, lo_en, amp_en, bias_en} == 4'b1111) normal++;

        $display("%sstate %4d tails %b count %0d sync %b outputs %b: bias_en %0d amp_en %0d lo_en %0d ready %0d, flag seen %0d, after %0d edges %b%s%s%s",
                 prefix, state, bits[10:9], bits[8:6], bits[5:4], bits[3:0], first[0], first[1], first[2], first[3],
                 tails_edge, EDGES, {ready, lo_en, amp_en, bias_en}, early ? " early" : "",
                 order_broken ? " order" : "", is_legal(bits) ? " legal" : "");
      end

      // TAILS_ON high from the start gives the figures of the power-up table
      $display("%sstates = %0d", prefix, STATES);
      $display("%slegal_states = %0d", prefix, legal_states);
      $display("%snormal_sequence = %0d", prefix, normal);
      $display("%sready_at_power_up = %0d", prefix, ready_at_power_up);
      $display("%searly_ready = %0d", prefix, early_ready);
      $display("%sout_of_order = %0d", prefix, out_of_order);
      $display("%snever_complete = %0d", prefix, stuck);
      $display("%snever_complete_with_ready = %0d", prefix, stuck_with_ready);
    end
    $finish(0);
  end

endmodule
