// =============================================================================
// tildar_osc.va: ring oscillator of the Tildar model
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module tildar_osc(vctrl, band3, band2, band1, band0, vco_en, slow, out);
  input vctrl, band3, band2, band1, band0, vco_en, slow;
  output out;
  electrical vctrl, band3, band2, band1, band0, vco_en, slow, out;
  electrical cosine, sine, enable;

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  parameter real f_nominal   = 5e9;
  parameter real v_middle    = 0.3;
  parameter real v_low       = 0.1;
  parameter real v_high      = 0.6;
  parameter real period_a0   = 100e-12;
  parameter real period_a1   = 0;
  parameter real period_a2   = 0;
  parameter real period_b0   = 20e-12;
  parameter real period_b1   = 0;
  parameter real period_b2   = 0;
  // period scale of each band and its change with x, from the lock-band runs
  parameter real scale0      = 1;
  parameter real scale1      = 1;
  parameter real scale2      = 1;
  parameter real scale3      = 1;
  parameter real scale4      = 1;
  parameter real scale5      = 1;
  parameter real scale6      = 1;
  parameter real scale7      = 1;
  parameter real scale8      = 1;
  parameter real scale9      = 1;
  parameter real scale10     = 1;
  parameter real scale11     = 1;
  parameter real scale12     = 1;
  parameter real scale13     = 1;
  parameter real scale14     = 1;
  parameter real scale15     = 1;
  parameter real slope0      = 0;
  parameter real slope1      = 0;
  parameter real slope2      = 0;
  parameter real slope3      = 0;
  parameter real slope4      = 0;
  parameter real slope5      = 0;
  parameter real slope6      = 0;
  parameter real slope7      = 0;
  parameter real slope8      = 0;
  parameter real slope9      = 0;
  parameter real slope10     = 0;
  parameter real slope11     = 0;
  parameter real slope12     = 0;
  parameter real slope13     = 0;
  parameter real slope14     = 0;
  parameter real slope15     = 0;
  parameter real relative_gain = 0;
  parameter real f_cap       = 0;
  parameter real start_tau   = 0.5e-9;
  parameter real dead        = 0;
  parameter real swing       = 0.7;
  parameter real fine_step   = 0.05e-12;
  parameter real aim         = 1e-12;
  parameter real max_turn    = 0.1;
  parameter real phase0      = 0.75;

  real code, x, x_middle, period_a, period_b, frequency, deviation;
  real scale, slope;
  integer band;
  real radius, theta, fraction, gate, bound;

  analog begin

    // Frequency from band code and vctrl
    code = 8*V(band3) + 4*V(band2) + 2*V(band1) + V(band0);
    x = min(max(V(vctrl), v_low), v_high) - v_middle;
    band = min(max(floor(code + 0.5), 0), 15);
    case (band)
      0: begin scale = scale0; slope = slope0; end
      1: begin scale = scale1; slope = slope1; end
      2: begin scale = scale2; slope = slope2; end
      3: begin scale = scale3; slope = slope3; end
      4: begin scale = scale4; slope = slope4; end
      5: begin scale = scale5; slope = slope5; end
      6: begin scale = scale6; slope = slope6; end
      7: begin scale = scale7; slope = slope7; end
      8: begin scale = scale8; slope = slope8; end
      9: begin scale = scale9; slope = slope9; end
      10: begin scale = scale10; slope = slope10; end
      11: begin scale = scale11; slope = slope11; end
      12: begin scale = scale12; slope = slope12; end
      13: begin scale = scale13; slope = slope13; end
      14: begin scale = scale14; slope = slope14; end
      15: begin scale = scale15; slope = slope15; end
      default: begin scale = 1; slope = 0; end
    endcase
    if (relative_gain > 0) begin
      frequency = 1/((period_a0 + code*period_b0)*scale) * (1 + relative_gain*x);
    end else begin
      period_a = period_a0 + x*(period_a1 + x*period_a2);
      period_b = period_b0 + x*(period_b1 + x*period_b2);
      frequency = 1/((period_a + code*period_b)*(scale + slope*x));
    end
    if (f_cap > 0 && V(slow) > 0.5)
      frequency = min(frequency, f_cap);
    deviation = `M_TWO_PI*(frequency - f_nominal);

    // Phase deviation as a unit vector
    // The phase less f_nominal*t turns the vector, so both nodes stay within
    // 1 V and reltol never allows a cycle of error. The radial terms hold the
    // radius at 1 and start it from the zero state.
    radius = V(cosine)*V(cosine) + V(sine)*V(sine);
    I(cosine) <+ ddt(V(cosine)) + deviation*V(sine) - 1e9*(1 - radius)*(V(cosine) + 1e-3);
    I(sine)   <+ ddt(V(sine))   - deviation*V(cosine) - 1e9*(1 - radius)*V(sine);

    // Start delay
    I(enable) <+ start_tau*ddt(V(enable)) + V(enable) - (dead > 0.5 ? 0 : V(vco_en));
    gate = 0.5*(1 + tanh(40*(V(enable) - 0.5)));

    // Output rises through swing/2 at each whole cycle
    theta = phase0 + f_nominal*$abstime + atan2(V(sine), V(cosine))/`M_TWO_PI;
    V(out) <+ swing*gate*(0.5 + 0.5*sin(`M_TWO_PI*theta));

    // Time step
    // adc_bridge puts its event on the first point past the threshold, so a
    // point is placed just past each rising crossing, and one at 0.52 of the
    // cycle so that the low half is seen. ngspice rejects a point whose
    // bound is under 0.9 of the step just taken, and these two steps keep
    // clear of that. The aim of 1 ps past the crossing is taken off the
    // divider's delay. A point that falls short of the crossing is rejected,
    // and its edge comes late by up to a step.
    fraction = theta - floor(theta);
    if (fraction < 0.52)
      bound = (0.52 - fraction)/frequency;
    else
      bound = (1 - fraction)/frequency + aim;
    bound = min(bound, max_turn/(abs(deviation) + 1));
    $bound_step(max(bound, fine_step));
  end
endmodule
