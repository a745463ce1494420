// Real-number model of noofuse_core
//
// The mirror sources a current into each leg that falls with its node voltage, the fuse current
// flows through the mux channel into the selected fuse, and the reference current flows down the
// 52-unit string into the selected trim gate. At the strobe the comparator weighs com against the
// sense tap less its input offset, and its SR latch holds the answer until the next decision.
// While discharge is high com is shorted to vss, so the next channel settles from 0 V.
`timescale 1ns / 1ps

module noofuse_core_model (
  input  logic        apd,
  input  logic        strobe,
  input  logic        discharge,
  input  logic [16:0] sel,
  input  logic [15:0] trim_sel,
  input  logic [2:0]  margin_sel,
  output logic        cmp
);

  real fuse_ohm [0:16] = '{1000.0, 1000.0, 1000.0, 1000.0, 1000.0, 1000.0, 1000.0, 1000.0,
                           1000.0, 1000.0, 1000.0, 1000.0, 1000.0, 1000.0, 1000.0, 1000.0, 2932.0};

  // parameters, all from a file
  real supply_v;
  real fuse_current_ua;
  real fuse_conductance_us;
  real reference_current_ua;
  real reference_conductance_us;
  real mux_ohm;
  real mux_ohm_per_volt;
  real gate_ohm;
  real unit_ohm;
  real offset_low_mv;
  real offset_normal_mv;
  real offset_high_mv;
  real decision_ns;
  real wake_ns;
  real settle_ns;
  bit  loaded = 1'b0;

  // Units from the trim0 tap up to each sense tap, at code 0
  localparam int LOW_UNITS    = 4;
  localparam int NORMAL_UNITS = 15;
  localparam int TOP_UNITS    = 37;

  real wake_start   = 0.0;
  real select_start = 0.0;
  int  decision_count = 0;
  bit  deciding = 1'b0;

  initial begin
    string file;
    cmp = 1'bx;
    if ($value$plusargs("core_model_parameters=%s", file)) begin
      load_parameters(file);
    end
  end

  // parameter file
  // One "name value" pair a line, and # starts a comment. Each file must set every parameter exactly
  // once. A name that is unknown, given twice or missing, a line that does not parse, or a file
  // that can't be opened stops the simulation, so no run goes on with a stale value.
  localparam int PARAMETERS = 15;

  function automatic string parameter_name(input int index);
    case (index)
      0:  return "supply_v";
      1:  return "fuse_current_ua";
      2:  return "fuse_conductance_us";
      3:  return "reference_current_ua";
      4:  return "reference_conductance_us";
      5:  return "mux_ohm";
      6:  return "mux_ohm_per_volt";
      7:  return "gate_ohm";
      8:  return "unit_ohm";
      9:  return "offset_low_mv";
      10: return "offset_normal_mv";
      11: return "offset_high_mv";
      12: return "decision_ns";
      13: return "wake_ns";
      14: return "settle_ns";
      default: return "";
    endcase
  endfunction

  task automatic set_parameter(input int index, input real value);
    case (index)
      0:  supply_v = value;
      1:  fuse_current_ua = value;
      2:  fuse_conductance_us = value;
      3:  reference_current_ua = value;
      4:  reference_conductance_us = value;
      5:  mux_ohm = value;
      6:  mux_ohm_per_volt = value;
      7:  gate_ohm = value;
      8:  unit_ohm = value;
      9:  offset_low_mv = value;
      10: offset_normal_mv = value;
      11: offset_high_mv = value;
      12: decision_ns = value;
      13: wake_ns = value;
      14: settle_ns = value;
    endcase
  endtask

  task automatic load_parameters(input string file);
    int                    descriptor;
    int                    count;
    int                    index;
    logic [PARAMETERS-1:0] seen;
    string                 line;
    string                 name;
    string                 extra;
    real                   value;
    descriptor = $fopen(file, "r");
    if (descriptor == 0) begin
      $fatal(1, "core model: can't open parameter file %s", file);
    end
    seen = '0;
    while ($fgets(line, descriptor) > 0) begin
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.substr(0, 0) == "#") begin
        continue;
      end
      if (count != 2 && !(count == 3 && extra.substr(0, 0) == "#")) begin
        $fatal(1, "core model: %s: can't read '%s'", file, line);
      end
      index = -1;
      for (int candidate = 0; candidate < PARAMETERS; candidate++) begin
        if (name == parameter_name(candidate)) index = candidate;
      end
      if (index < 0) begin
        $fatal(1, "core model: %s: unknown parameter %s", file, name);
      end
      if (seen[index]) begin
        $fatal(1, "core model: %s: %s is set twice", file, name);
      end
      seen[index] = 1'b1;
      set_parameter(index, value);
    end
    $fclose(descriptor);

    for (int candidate = 0; candidate < PARAMETERS; candidate++) begin
      if (!seen[candidate]) begin
        $fatal(1, "core model: %s sets %0d of the %0d parameters, not %s", file, $countones(seen),
               PARAMETERS, parameter_name(candidate));
      end
    end
    loaded = 1'b1;
  endtask

  // Index of the one high bit, or -1 when none, several or an unknown bit is high
  function automatic int hot_index(input logic [16:0] bits, input int width);
    int index = -1;
    for (int bit_index = 0; bit_index < width; bit_index++) begin
      if (bits[bit_index] === 1'b1) begin
        if (index >= 0) return -1;
        index = bit_index;
      end else if (bits[bit_index] !== 1'b0) begin
        return -1;
      end
    end
    return index;
  endfunction

  // fuse node
  // The mux resistance rises with the pin voltage, so com is found by a few fixed-point steps.
  // The mirror can't lift com past the supply.
  function automatic real com_volts(input real ohms);
    real current;
    real pin;
    real com = 0.3;
    repeat (8) begin
      current = (fuse_current_ua - fuse_conductance_us * (com - 0.3)) * 1.0e-6;
      pin = current * ohms;
      com = current * (ohms + mux_ohm + mux_ohm_per_volt * pin);
      if (com > supply_v) com = supply_v;
    end
    return com;
  endfunction

  // reference leg
  function automatic real tap_ohm(input int margin, input int code);
    int units = (margin == 0 ? LOW_UNITS : margin == 1 ? NORMAL_UNITS : TOP_UNITS) + code;
    return gate_ohm + unit_ohm * units;
  endfunction

  function automatic real sense_volts(input int margin, input int code);
    real top = tap_ohm(2, code);
    real current = (reference_current_ua + 0.3 * reference_conductance_us)
                   / (1.0 + reference_conductance_us * 1.0e-6 * top) * 1.0e-6;
    return current * tap_ohm(margin, code);
  endfunction

  function automatic real offset_volts(input int margin);
    return (margin == 0 ? offset_low_mv : margin == 1 ? offset_normal_mv : offset_high_mv) * 1.0e-3;
  endfunction

  // comparator
  // A strobe with the core unpowered, still waking, on a select that is not one-hot, with com
  // discharged or on a node still settling has no defined answer. So has a strobe that falls
  // before the decision, or apd rising during it.
  function automatic logic decide();
    int channel = hot_index(sel, 17);
    int margin = hot_index({14'b0, margin_sel}, 3);
    int code = hot_index({1'b0, trim_sel}, 16);
    real ohms;
    if (!loaded) begin
      $fatal(1, "core model: a decision with no parameter file loaded");
    end
    if (apd !== 1'b0 || $realtime - wake_start < wake_ns) return 1'bx;
    if (discharge !== 1'b0) return 1'bx;
    if (channel < 0 || margin < 0 || code < 0) return 1'bx;
    if ($realtime - select_start < settle_ns) return 1'bx;
    ohms = fuse_ohm[channel];
    if (!(ohms > 0.0)) return 1'bx;
    return com_volts(ohms) - sense_volts(margin, code) > offset_volts(margin);
  endfunction

  always @(apd) begin
    if (apd === 1'b0) wake_start = $realtime;
  end

  always @(sel or trim_sel or margin_sel or discharge) begin
    select_start = $realtime;
  end

  // A later strobe edge voids a decision still in flight.
  task automatic decision_after(input int count);
    logic answer = decide();
    #(decision_ns);
    if (count == decision_count) begin
      cmp = apd === 1'b0 ? answer : 1'bx;
      deciding = 1'b0;
    end
  endtask

  always @(strobe) begin
    decision_count++;
    if (strobe === 1'b1) begin
      deciding = 1'b1;
      fork
        decision_after(decision_count);
      join_none
    end else if (strobe !== 1'b0 || deciding) begin
      cmp = 1'bx;
      deciding = 1'b0;
    end
  end

endmodule
