// Every power-up state of okavi_seq's nine flops with EN held high, on the RTL
`timescale 1ns / 1ps

module okavi_seq_powerup_tb;

  localparam real PERIOD = 50.0;
  localparam int EDGES = 40;
  localparam int STATES = 512;

  // Leads of the sequence from reset, in REF edges: READY 20 after bias_en, 12 after amp_en, 4 after lo_en
  localparam int BIAS_LEAD = 20;
  localparam int AMP_LEAD = 12;
  localparam int LO_LEAD = 4;

  logic EN = 1'b1;
  logic REF = 1'b0;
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
  logic [8:0] bits;

  okavi_seq dut (
    .EN(EN),
    .REF(REF),
    .bias_en(bias_en),
    .amp_en(amp_en),
    .lo_en(lo_en),
    .ready(ready)
  );

  always #(PERIOD / 2) REF = ~REF;

  // States that the sequence passes through from reset with EN high
  function automatic bit is_legal(logic [8:0] state);
    case (state[3:0])
      4'b0000: return state[8:6] == 0 && state[5:4] != 2'b10;
      4'b0001, 4'b0011: return state[5:4] == 2'b11;
      4'b0111: return state[5:4] == 2'b11 && state[8:6] < 4;
      4'b1111: return state[5:4] == 2'b11 && state[8:6] == 4;
      default: return 0;
    endcase
  endfunction

  initial begin
    for (int state = 0; state < STATES; state++) begin
      int first [4];
      int ready_edge;
      bit order_broken;
      bit early;

      // Load the state while REF is low, as a power-up would leave it
      bits = state[8:0];
      @(negedge REF);
      #(PERIOD / 4);
      force dut.bias_en = bits[0];
      force dut.amp_en = bits[1];
      force dut.lo_en = bits[2];
      force dut.ready = bits[3];
      force dut.sync = bits[5:4];
      force dut.count = bits[8:6];
      #1;
      release dut.bias_en;
      release dut.amp_en;
      release dut.lo_en;
      release dut.ready;
      release dut.sync;
      release dut.count;

      // Edge at which each output is first high, 0 for high at power-up
      foreach (first[i]) first[i] = -1;
      order_broken = 0;
      for (int edge_count = 0; edge_count <= EDGES; edge_count++) begin
        if (edge_count > 0) begin
          @(posedge REF);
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
                                  || first[2] < 0 || ready_edge - first[2] < LO_LEAD);

      if (is_legal(bits)) legal_states++;
      if (ready_edge == 0) ready_at_power_up++;
      if (early) early_ready++;
      if (order_broken) out_of_order++;
      if ({ready, lo_en, amp_en, bias_en} != 4'b1111) begin
        stuck++;
        if (ready) stuck_with_ready++;
      end
      if (!early && !order_broken && {ready, lo_en, amp_en, bias_en} == 4'b1111) normal++;

      $display("state %3d count %0d sync %b outputs %b: bias_en %0d amp_en %0d lo_en %0d ready %0d, after %0d edges %b%s%s%s",
               state, bits[8:6], bits[5:4], bits[3:0], first[0], first[1], first[2], first[3], EDGES,
               {ready, lo_en, amp_en, bias_en}, early ? " early" : "", order_broken ? " order" : "",
               is_legal(bits) ? " legal" : "");
    end

    $display("states = %0d", STATES);
    $display("legal_states = %0d", legal_states);
    $display("normal_sequence = %0d", normal);
    $display("ready_at_power_up = %0d", ready_at_power_up);
    $display("early_ready = %0d", early_ready);
    $display("out_of_order = %0d", out_of_order);
    $display("never_complete = %0d", stuck);
    $display("never_complete_with_ready = %0d", stuck_with_ready);
    $finish(0);
  end

endmodule
