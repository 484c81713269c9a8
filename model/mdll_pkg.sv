`timescale 1ps/1fs
// Fitted parameters of one corner and the block equations that use them
package mdll_pkg;

`include "mdll_params.svh"

  // band load, the bank capacitance that the band code switches in
  function automatic real band_load_ff(input logic [5:0] band);
    real load = 0.0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (band[bit_index]) load += BANK_LOAD_FF[bit_index];
    return load;
  endfunction

  // ring period at the fitted corner: T = sum over k of (A_k + B_k L) x^k,
  // with x the control voltage about the middle of its range. The ring runs
  // cover 0.15 V to VDD - 0.15 V only, so beyond them the period stays at
  // the range's end rather than follow the cubic out.
  function automatic real ring_period_ps(input real vctrl, input logic [5:0] band);
    real x = (vctrl - RING_VMID) / RING_VSPAN;
    real load = band_load_ff(band);
    real period = 0.0;
    real power = 1.0;
    x = (x < -1.0) ? -1.0 : ((x > 1.0) ? 1.0 : x);
    for (int k = 0; k < 4; k++) begin
      period += (RING_A[k] + RING_B[k] * load) * power;
      power *= x;
    end
    return period;
  endfunction

  // straight lines between table points, the end slopes beyond the table
  function automatic real line_between(input real x, input real x0, input real x1,
                                       input real y0, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real charge_at_level(input int level, input real error_ps);
    int seg = 0;
    while (seg < PUMP_ERRORS - 2 && error_ps > PUMP_ERROR_PS[seg + 1]) seg++;
    return line_between(error_ps, PUMP_ERROR_PS[seg], PUMP_ERROR_PS[seg + 1],
                        PUMP_CHARGE_FC[level][seg], PUMP_CHARGE_FC[level][seg + 1]);
  endfunction

  // Where an injected edge lands against REF, by the error it met (positive
  // with the ring late): straight lines in error, then in period between the
  // measured bands, held flat beyond the tables.
  function automatic real carry_at_band(input int band_run, input real error_ps);
    int seg = 0;
    if (error_ps <= CARRY_ERROR_PS[0]) return CARRY_PS[band_run][0];
    if (error_ps >= CARRY_ERROR_PS[CARRY_ERRORS - 1]) return CARRY_PS[band_run][CARRY_ERRORS - 1];
    while (seg < CARRY_ERRORS - 2 && error_ps > CARRY_ERROR_PS[seg + 1]) seg++;
    return line_between(error_ps, CARRY_ERROR_PS[seg], CARRY_ERROR_PS[seg + 1],
                        CARRY_PS[band_run][seg], CARRY_PS[band_run][seg + 1]);
  endfunction

  function automatic real carry_ps(input real error_ps, input real period_ps);
    int lower = 0;
    if (CARRY_BANDS == 1 || period_ps <= CARRY_PERIOD_PS[0]) return carry_at_band(0, error_ps);
    if (period_ps >= CARRY_PERIOD_PS[CARRY_BANDS - 1])
      return carry_at_band(CARRY_BANDS - 1, error_ps);
    while (lower < CARRY_BANDS - 2 && period_ps > CARRY_PERIOD_PS[lower + 1]) lower++;
    return line_between(period_ps, CARRY_PERIOD_PS[lower], CARRY_PERIOD_PS[lower + 1],
                        carry_at_band(lower, error_ps), carry_at_band(lower + 1, error_ps));
  endfunction

  // a pump table entry at the control voltage, between its two nearest levels
  function automatic int pump_segment(input real vctrl);
    return (vctrl > PUMP_VCTRL_V[1]) ? 1 : 0;
  endfunction

  function automatic real between_levels(input real vctrl, input real low, input real high);
    int seg = pump_segment(vctrl);
    return line_between(vctrl, PUMP_VCTRL_V[seg], PUMP_VCTRL_V[seg + 1], low, high);
  endfunction

  // charge of one compare at ICP 01, TRIM 32 and matched sides, measured
  function automatic real measured_charge_fc(input real error_ps, input real vctrl);
    int seg = pump_segment(vctrl);
    return between_levels(vctrl, charge_at_level(seg, error_ps), charge_at_level(seg + 1, error_ps));
  endfunction

  // a figure measured at the three pump levels, at this VCTRL
  function automatic real at_vctrl(input real levels [3], input real vctrl);
    int seg = pump_segment(vctrl);
    return between_levels(vctrl, levels[seg], levels[seg + 1]);
  endfunction

  function automatic real up_current_ua(input real vctrl);
    return at_vctrl(PUMP_UP_UA, vctrl);
  endfunction

  function automatic real down_current_ua(input real vctrl);
    return at_vctrl(PUMP_DOWN_UA, vctrl);
  endfunction

  // ICP scales both sides; its gain is the measured current against code 01
  function automatic real range_gain(input logic [1:0] icp, input real vctrl);
    return at_vctrl(ICP_GAIN[icp], vctrl);
  endfunction

  // charge of one compare at zero error for each ICP code at TRIM 32, measured
  function automatic real zero_charge_fc(input logic [1:0] icp, input real vctrl);
    return at_vctrl(PUMP_ZERO_FC[icp], vctrl);
  endfunction

  // each side's width at zero error, from the trim's measured pull on that charge
  function automatic real down_width_ps(input real vctrl);
    return at_vctrl(PUMP_DOWN_WIDTH_PS, vctrl);
  endfunction

  function automatic real up_width_ps(input real vctrl);
    return at_vctrl(PUMP_UP_WIDTH_PS, vctrl);
  endfunction

  // TRIM scales the DN side, 1 at code 32 and linear in code with the slope
  // between its measured ends
  function automatic real trim_gain(input logic [5:0] trim, input real vctrl);
    real low = at_vctrl(TRIM_LOW, vctrl);
    real high = at_vctrl(TRIM_HIGH, vctrl);
    return 1.0 + (high - low) * (real'(trim) - 32.0) / 63.0;
  endfunction

  // Charge of one compare: the measured curve about zero error, plus what a
  // mismatched UP side and the trimmed DN side add over their pulse widths,
  // all scaled by ICP, on top of the code's own charge at zero error. The
  // zero-error charge is taken per code because the switched sources' edges
  // change with ICP, and each side pulses for its measured width at zero
  // error, which is shorter than the PFD's reset pulse.
  function automatic real pump_charge_fc(input real error_ps, input real vctrl,
                                         input logic [1:0] icp, input logic [5:0] trim,
                                         input real pump_ratio);
    real up_width = (error_ps > 0.0 ? error_ps : 0.0) + up_width_ps(vctrl);
    real down_width = (error_ps < 0.0 ? -error_ps : 0.0) + down_width_ps(vctrl);
    real extra_up = (pump_ratio - 1.0) * up_current_ua(vctrl) * up_width * 1e-3;
    real extra_down = (trim_gain(trim, vctrl) - 1.0) * down_current_ua(vctrl) * down_width * 1e-3;
    real about_zero = measured_charge_fc(error_ps, vctrl) - measured_charge_fc(0.0, vctrl);
    return range_gain(icp, vctrl) * (about_zero + extra_up - extra_down) + zero_charge_fc(icp, vctrl);
  endfunction

endpackage
