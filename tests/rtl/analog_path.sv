// Ideal charge model of the Tinshade analog path, driven by the ctrl switch outputs.
`timescale 1ns/1ps
module analog_path (
  input  logic        clk,
  input  logic        trk, topb,
  input  logic [10:0] f_up, f_dn, f_mid,     // e0..e6, g4, g2, g1, r2
  input  logic        fmid_d, fen,
  input  logic [2:0]  k_fe, k_sh, k_be,           // k2, k1a, k1b
  input  logic        preb, intg,
  input  logic [4:0]  b_up, b_dn, b_mid,     // b8, b4, b2, b1, bh
  input  logic        ben,
  output logic        fcmp, bcmp
);

  // Charges are in unit capacitors times volts and every quantity is differential (p minus n).
  // The parasitic capacitance brings the FE top plates to 120 units with K2 and one K1 attached,
  // so alpha is 64/120. The BE top plates total 128 units with the same pairs, so the BE LSB
  // capacitor is one unit and its step is VREF/128 = 9.375 mV.
  localparam real VREF         = 1.2;
  localparam real FE_PARASITIC = 6.0;
  localparam real BE_FIXED     = 64.5;
  localparam real ALPHA        = 64.0 / 120.0;
  localparam real A_INT        = 4.0 / ALPHA;
  localparam real C_INT        = 128.0;

  real vin;              // set by the testbench
  real fe_offset;        // FE comparator offset on TP - TN
  real fe_strobe_error [1:7];  // extra error of each FE strobe on TP - TN, as an unsettled step
  int  wrong_high, wrong_low;  // FE decisions that the strobe error turned to d = -1 or d = +1
  int  fe_strobe;              // FE strobe of this conversion
  real vt, vb;           // TP - TN and BP - BN
  int  faults;           // floating plates and pairs on both top plates

  real q_fe, q_be;
  real q_pair [3];
  logic [2:0] on_fe, on_be;
  logic fe_held, be_held, integrating;
  logic hold;                          // integ's precharge hold, INTG | (HOLD & CLK)

  function automatic real fe_cap(input int group);
    case (group)
      7:       return 4.0;
      8:       return 2.0;
      9:       return 1.0;
      10:      return 2.0;
      default: return 8.0;
    endcase
  endfunction

  function automatic real be_cap(input int step);
    return 8.0 / real'(1 << step);
  endfunction

  function automatic real pair_cap(input int pair);
    return pair == 0 ? 32.0 : 16.0;
  endfunction

  // K2 joins the FE top plates straight, both K1 pairs crossed
  function automatic real pair_sign(input int pair);
    return pair == 0 ? 1.0 : -1.0;
  endfunction

  initial begin
    vin = 0.0;
    fe_offset = 0.0;
    foreach (fe_strobe_error[step]) fe_strobe_error[step] = 0.0;
    wrong_high = 0;
    wrong_low = 0;
    fe_strobe = 0;
    vt = 0.0;
    vb = 0.0;
    faults = 0;
    q_fe = 0.0;
    q_be = 0.0;
    foreach (q_pair[pair]) q_pair[pair] = 0.0;
    on_fe = '0;
    on_be = '0;
    fe_held = 1'b1;
    be_held = 1'b1;
    hold = 1'b0;
    integrating = 1'b0;
    fcmp = 1'bx;
    bcmp = 1'bx;
  end

  task automatic fault(input string what);
    faults++;
    if (faults <= 20)
      $display("FAIL t=%0.3f ns analog path: %s", $realtime, what);
  endtask

  // SWITCH EVENTS
  // Evaluated after every output change and at every falling edge, where the blocks form the
  // late K switch actions from CLK.
  task automatic evaluate;
    logic [2:0] fe_now, be_now;
    logic precharging;
    real capacitance, driven, floating, bottom;

    for (int pair = 0; pair < 3; pair++) begin
      fe_now[pair] = k_fe[pair] && (!clk || on_fe[pair]);
      be_now[pair] = k_be[pair] && (!clk || on_be[pair]);
      if (fe_now[pair] && be_now[pair])
        fault($sformatf("pair %0d on both top plates", pair));
    end

    hold = intg || (hold && clk);
    precharging = !preb && !hold;

    // integration over the half period that just ended
    if (integrating && !be_held)
      q_be += 0.5 * C_INT * A_INT * vt;

    // pairs take their charge along
    for (int pair = 0; pair < 3; pair++) begin
      if (on_fe[pair] != fe_now[pair])
        q_fe += (fe_now[pair] ? 1.0 : -1.0) * pair_sign(pair) * q_pair[pair];
      if (on_be[pair] != be_now[pair])
        q_be += (be_now[pair] ? 1.0 : -1.0) * q_pair[pair];
    end

    // FE top plates
    capacitance = FE_PARASITIC;
    driven = 0.0;
    floating = 0.0;
    for (int group = 0; group < 11; group++) begin
      if (f_up[group])
        bottom = VREF;
      else if (f_dn[group])
        bottom = -VREF;
      else if (f_mid[group])
        bottom = 0.0;
      else if (trk && group != 10)
        bottom = vin;
      else begin
        fault($sformatf("FE group %0d floating", group));
        continue;
      end
      capacitance += fe_cap(group);
      driven += fe_cap(group) * bottom;
    end
    if (fmid_d || trk) begin
      capacitance += 1.0;
      driven += fmid_d ? 0.0 : vin;
    end else
      fault("FE dummy floating");
    for (int pair = 0; pair < 3; pair++)
      if (fe_now[pair]) begin
        if (k_sh[pair])
          capacitance += pair_cap(pair);
        else
          floating += pair_sign(pair) * q_pair[pair];
      end
    if (!topb) begin
      vt = 0.0;
      q_fe = floating - driven;
    end else
      vt = (q_fe + driven - floating) / capacitance;

    // BE top plates
    capacitance = BE_FIXED;
    driven = 0.0;
    floating = 0.0;
    for (int step = 0; step < 5; step++) begin
      if (b_up[step])
        bottom = VREF;
      else if (b_dn[step])
        bottom = -VREF;
      else if (b_mid[step])
        bottom = 0.0;
      else begin
        fault($sformatf("BE group %0d floating", step));
        continue;
      end
      capacitance += be_cap(step);
      driven += be_cap(step) * bottom;
    end
    for (int pair = 0; pair < 3; pair++)
      if (be_now[pair])
        capacitance += pair_cap(pair);
    if (precharging) begin
      vb = 0.0;
      q_be = floating - driven;
    end else
      vb = (q_be + driven - floating) / capacitance;

    // pairs with shorted or driven outer plates follow their top plates
    for (int pair = 0; pair < 3; pair++)
      if (fe_now[pair] && k_sh[pair])
        q_pair[pair] = pair_sign(pair) * pair_cap(pair) * vt;
      else if (be_now[pair])
        q_pair[pair] = pair_cap(pair) * vb;

    on_fe = fe_now;
    on_be = be_now;
    fe_held = !topb;
    be_held = precharging;
    integrating = intg;
  endtask

  // COMPARATORS
  // A decision arrives 2.5 ns after its strobe and is unknown from 0.5 ns after the next rising
  // edge, so a sample taken at any other edge turns the logic outputs unknown.
  always @(negedge clk) begin : strobe
    logic fe_strobed, be_strobed, fe_decision, be_decision;
    evaluate();
    fe_strobed = fen;
    be_strobed = ben;
    fe_strobe = fen ? fe_strobe + 1 : 0;
    fe_decision = vt > fe_offset;
    if (fen && fe_strobe <= 7 && (vt > fe_offset + fe_strobe_error[fe_strobe]) != fe_decision) begin
      fe_decision = !fe_decision;
      if (fe_decision) wrong_high++;
      else wrong_low++;
    end
    be_decision = vb > 0.0;
    #2.5;
    if (fe_strobed) fcmp = fe_decision;
    if (be_strobed) bcmp = be_decision;
  end

  always @(posedge clk) begin
    #0.5;
    fcmp = 1'bx;
    bcmp = 1'bx;
    #0.5;
    evaluate();
  end

endmodule
