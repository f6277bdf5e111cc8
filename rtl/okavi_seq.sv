// Wake-up sequencer of the Okavi mixer.
// EN and the bias block's TAILS_ON flag are each synchronised to REF in two stages. bias_en
// follows EN, and a three-bit counter spaces amp_en, lo_en and ready 8, 8 and 4 REF cycles
// apart, except that the count holds at the lo_en step until the synchronised flag says the
// tails carry their current. EN low resets every flop asynchronously, and the REF gate then
// holds the internal clock high, so nothing toggles in power-down.

module okavi_seq (
  input  logic EN,
  input  logic REF,
  input  logic TAILS_ON,
  output logic bias_en,
  output logic amp_en,
  output logic lo_en,
  output logic ready
);

  logic       clock;
  logic [1:0] sync;
  logic [1:0] tails;
  logic [2:0] count;
  logic       waiting;

  // REF gate
  // The clock idles high, so EN rising can make only a falling edge and EN falling
  // only a rising one, which meets flops already held in reset. The kit cell is
  // instantiated so that REF reaches exactly one gate stage, the NOR inside or2b.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__or2b_1 ref_gate (.A(REF), .B_N(EN), .X(clock));
`else
  assign clock = REF | ~EN;
`endif

  // Synchronisers
  always_ff @(posedge clock or negedge EN)
    if (!EN) begin
      sync  <= '0;
      tails <= '0;
    end else begin
      sync  <= {sync[0], 1'b1};
      tails <= {tails[0], TAILS_ON};
    end

  // Counter and enables
  // A runt clock pulse at EN rising reaches every flop, but only sync[0] and tails[0]
  // can change then. Everything below holds its reset value until sync[1] is set.
  assign waiting = amp_en && count == 3'd7 && !tails[1];

  always_ff @(posedge clock or negedge EN)
    if (!EN) begin
      count   <= '0;
      bias_en <= 1'b0;
      amp_en  <= 1'b0;
      lo_en   <= 1'b0;
      ready   <= 1'b0;
    end else begin
      if (bias_en && !ready && !waiting) count <= count + 3'd1;
      bias_en <= sync[1];
      amp_en  <= amp_en || (bias_en && count == 3'd7);
      lo_en   <= lo_en  || (amp_en  && count == 3'd7 && tails[1]);
      ready   <= ready  || (lo_en   && count == 3'd3);
    end

endmodule
