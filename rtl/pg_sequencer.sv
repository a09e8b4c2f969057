// Phase sequencer of the two-path pecgate channel, from the 200 MHz clock.
module pg_sequencer (
    input  logic clk,
    input  logic rst_n,     // asynchronous assert; release must meet recovery to clk
    input  logic cmpa,      // comparator A, valid from 8.0
    input  logic cmpb,      // comparator B, valid from 3.0
    output logic inta,
    output logic trka,
    output logic trk0a,
    output logic trk1a,
    output logic rsta,
    output logic deca,
    output logic movea,
    output logic rd0a,
    output logic rd1a,
    output logic lata,
    output logic intb,
    output logic trkb,
    output logic trk0b,
    output logic trk1b,
    output logic rstb,
    output logic decb,
    output logic moveb,
    output logic rd0b,
    output logic rd1b,
    output logic latb,
    output logic hit
);

  // STEP COUNTERS
  // A five-bit Johnson counter steps through the ten 5 ns steps of a frame:
  // step 0 is 00000, step 5 is 11111, step 9 is 10000. Only one bit moves on
  // each edge, so every phase below is a product of single-use literals and
  // cannot glitch. late is the same count half a step later.
  logic [4:0] count;
  logic [4:0] late;
  logic       odd;          // frame parity

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      odd   <= 1'b0;
    end else begin
      count <= {count[3:0], ~count[4]};
      if (count[4] && !count[3]) odd <= ~odd;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) late <= '0;
    else        late <= count;
  end

  // STEP DECODES
  // The phase outputs decode count itself.
  logic step4, step9;

  assign step4 = count[3] && !count[4];
  assign step9 = count[4] && !count[3];

  // fallN is high when the next falling edge is the one inside step N. The
  // registers on falling edges read it from late, which holds step N-1 there,
  // so each decode and the logic after it have a whole clock period, where a
  // decode of count would have half of one after count's clock-to-output.
  logic fall2, fall3, fall4, fall7, fall8, fall9;

  assign fall2 = late[0] && !late[1];   // step 1 is 00001
  assign fall3 = late[1] && !late[2];   // step 2 is 00011
  assign fall4 = late[2] && !late[3];   // step 3 is 00111
  assign fall7 = late[1] && !late[0];   // step 6 is 11110
  assign fall8 = late[2] && !late[1];   // step 7 is 11100
  assign fall9 = late[3] && !late[2];   // step 8 is 11000

  // ARMING AND WINDOW PARITY
  // Both flags and both parities change on falling edges, when no decode
  // of count moves. Path A leaves reset at 9.5 of the first frame and path B
  // at 4.5 of the second, so each path's first window is a whole one.
  logic armed_a, armed_b;
  logic track_odd_a, track_odd_b;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed_a     <= 1'b0;
      armed_b     <= 1'b0;
      track_odd_a <= 1'b0;
      track_odd_b <= 1'b0;
    end else begin
      if (fall9)            armed_a <= 1'b1;
      if (fall4 && armed_a) armed_b <= 1'b1;
      // A's next window starts in the next frame, B's in this one
      if (fall7)            track_odd_a <= ~odd;
      if (fall2)            track_odd_b <= odd;
    end
  end

  // PATH A
  // int 0 to 5, trk 9 to 6, dec 6 to 8, move 6.5 to 8, rst 7 to 9, lat 7.5 to 9
  // The track switches' bootstrap capacitors charge only while trk is low,
  // so a path that tracked straight from reset into its first window would
  // not track. Both paths drop trk in steps 1 to 3 of the first frame after
  // release and are back in the reset state long before they are armed.
  // The arming flags select between two track terms only at 9.5 (A) and 4.5
  // (B), where both terms are high; the mapped select is not proven free of
  // a glitch there, which the reset test does not check.
  // Each path's reset opens at its own step (9 for A, 4 for B) half a step
  // before it is armed, so its first window gets the same 5 ns between
  // release and int as every later one. Released 2.5 ns before int, the
  // outputs still carried the CMFB's release kick when the window opened.
  logic track_a, track_b, track_first;

  assign track_a     = !count[3] || count[0];
  assign track_first = track_b || armed_a;
  assign inta        = armed_a && !count[4];
  assign trka        = armed_a ? track_a : track_b;
  assign trk0a       = armed_a ? track_a && !track_odd_a : track_b;
  assign trk1a       = armed_a ? track_a && track_odd_a : track_b;
  assign deca    = armed_a && count[2] && !count[0];
  assign movea   = armed_a && count[2] && !count[0] && late[2] && !late[0];
  assign rsta    = (count[3] && !count[1]) || (!armed_a && !step9);
  assign lata    = armed_a && count[3] && !count[1] && late[3] && !late[1];

  // PATH B
  // the same phases five steps later

  assign track_b = !count[0] || count[3];
  assign intb    = armed_b && count[4];
  assign trkb    = armed_b ? track_b : track_first;
  assign trk0b   = armed_b ? track_b && !track_odd_b : track_first;
  assign trk1b   = armed_b ? track_b && track_odd_b : track_first;
  assign decb    = armed_b && count[0] && !count[2];
  assign moveb   = armed_b && count[0] && !count[2] && late[0] && !late[2];
  assign rstb    = (count[1] && !count[3]) || (!armed_b && !(armed_a && step4));
  assign latb    = armed_b && count[1] && !count[3] && late[1] && !late[3];

  // STORED WINDOW READS
  // The window before either decision has the parity opposite to the
  // current frame's.
  assign rd0b = movea && odd;
  assign rd1b = movea && !odd;
  assign rd0a = moveb && odd;
  assign rd1a = moveb && !odd;

  // HIT REGISTER
  // A's decision loads at 8.5 and B's at 3.5
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)                hit <= 1'b0;
    else if (armed_a && fall8) hit <= cmpa;
    else if (armed_b && fall3) hit <= cmpb;
  end

endmodule
