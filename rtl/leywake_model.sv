// Leywake real-number model

`timescale 1ns/1ps

module leywake_model #(
  parameter real STEP_NS = 2.0
) (
  input  logic       en,
  input  logic       boost,
  input  logic [3:0] trim,
  input  real        avdd,
  input  real        temp,
  input  real        iload,
  output logic       alive,
  output real        vref,
  output real        idd
);

  localparam real STEP = STEP_NS * 1e-9;
  localparam real REFERENCE_TEMPERATURE = 27.0;
  localparam real MID_CODE = 8.0;
  localparam real PI = 3.141592653589793;
  localparam int  LINES = 64;

  // parameters, SI units, from +leywake_params=FILE
  real capacitance;              // F on VREF
  real startup_delay;            // s, EN rising to alive
  real core_delay;               // s, EN rising to the buffer charging VREF
  real discharge_time_constant;  // s, VREF while EN is low
  real buffer_source_current;    // A
  real buffer_sink_current;      // A
  real buffer_time_constant;     // s
  real output_resistance;        // Ohm at DC
  real load_time_constant;       // s, the loop's answer to a steady load
  real buffer_offset;            // V, vbg minus VREF
  real boost_current;            // A into VREF
  real boost_overdrive;          // V, vbg minus the boost's end level
  real boost_gain;               // A/V^2, the follower's square law below its end level
  real boost_conductance;        // A/V, and its slope at the end level
  real boost_release_charge;     // C taken from VREF as BOOST falls
  real vref_mid;                 // V at 27 C, code 1000, supply_reference
  real trim_bit0;                // V for each trim bit set, against code 1000
  real trim_bit1;
  real trim_bit2;
  real trim_bit3;
  real temperature_slope;        // V/C
  real temperature_curvature;    // V/C^2
  real trim_temperature_slope;   // V/(code C)
  real supply_slope;             // V/V
  real supply_reference;         // V
  real idd_off;                  // A, EN low
  real idd_startup;              // A, EN high before alive
  real idd_on;                   // A
  real idd_boost;                // A on top of idd_on while BOOST is high
  real reference_time_constant;  // s, decay of the reference's ring after a charge
  real reference_frequency;      // Hz of that ring
  real reference_kick;           // V/C, the ring's level per charge drawn
  real reference_kick_rate;      // V/(C s), its slope per charge drawn
  real settle_delay;             // s, EN rising to vbg first within 2 % of its final value
  real settle_time_constant;     // s, decay of vbg's ring from there
  real settle_frequency;         // Hz of that ring
  real settle_level;             // V, vbg's distance from its final value at settle_delay
  real settle_slope;             // V/s, its slope there

  string file;
  string given_names [LINES];
  real   given_values [LINES];
  bit    given_used [LINES];
  int    given;

  function automatic real take(string name);
    for (int index = 0; index < given; index++)
      if (given_names[index] == name) begin
        given_used[index] = 1'b1;
        return given_values[index];
      end
    $fatal(1, "leywake_model: %s gives no %s", file, name);
    return 0.0;
  endfunction

  // Read the parameter file
  initial begin : read_parameters
    string line, name, rest;
    real value;
    int handle, count, number;

    if (!$value$plusargs("leywake_params=%s", file))
      $fatal(1, "leywake_model: no +leywake_params=FILE");
    handle = $fopen(file, "r");
    if (handle == 0)
      $fatal(1, "leywake_model: cannot open %s", file);

    given = 0;
    number = 0;
    while ($fgets(line, handle) != 0) begin
      number++;
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0 || name.substr(0, 0) == "#")
        continue;
      if (count == 3)
        $fatal(1, "leywake_model: %s:%0d has more than a name and a value: %s", file, number, rest);
      if (count != 2)
        $fatal(1, "leywake_model: %s:%0d is not 'name value': %s", file, number, line);
      for (int index = 0; index < given; index++)
        if (given_names[index] == name)
          $fatal(1, "leywake_model: %s:%0d gives %s twice", file, number, name);
      if (given == LINES)
        $fatal(1, "leywake_model: %s has more than %0d parameters", file, LINES);
      given_names[given] = name;
      given_values[given] = value;
      given++;
    end
    $fclose(handle);

    capacitance             = take("capacitance");
    startup_delay           = take("startup_delay");
    core_delay              = take("core_delay");
    discharge_time_constant = take("discharge_time_constant");
    buffer_source_current   = take("buffer_source_current");
    buffer_sink_current     = take("buffer_sink_current");
    buffer_time_constant    = take("buffer_time_constant");
    output_resistance       = take("output_resistance");
    load_time_constant      = take("load_time_constant");
    buffer_offset           = take("buffer_offset");
    boost_current           = take("boost_current");
    boost_overdrive         = take("boost_overdrive");
    boost_gain              = take("boost_gain");
    boost_conductance       = take("boost_conductance");
    boost_release_charge    = take("boost_release_charge");
    vref_mid                = take("vref_mid");
    trim_bit0               = take("trim_bit0");
    trim_bit1               = take("trim_bit1");
    trim_bit2               = take("trim_bit2");
    trim_bit3               = take("trim_bit3");
    temperature_slope       = take("temperature_slope");
    temperature_curvature   = take("temperature_curvature");
    trim_temperature_slope  = take("trim_temperature_slope");
    supply_slope            = take("supply_slope");
    supply_reference        = take("supply_reference");
    idd_off                 = take("idd_off");
    idd_startup             = take("idd_startup");
    idd_on                  = take("idd_on");
    idd_boost               = take("idd_boost");
    reference_time_constant = take("reference_time_constant");
    reference_frequency     = take("reference_frequency");
    reference_kick          = take("reference_kick");
    reference_kick_rate     = take("reference_kick_rate");
    settle_delay            = take("settle_delay");
    settle_time_constant    = take("settle_time_constant");
    settle_frequency        = take("settle_frequency");
    settle_level            = take("settle_level");
    settle_slope            = take("settle_slope");

    for (int index = 0; index < given; index++)
      if (!given_used[index])
        $fatal(1, "leywake_model: %s gives %s, which is no parameter of the model", file, given_names[index]);

    // A value out of range here would run the state equations backwards.
    if (!(capacitance > 0 && discharge_time_constant > 0 && buffer_source_current > 0 &&
          buffer_sink_current > 0 && buffer_time_constant > 0 && output_resistance >= 0 &&
          load_time_constant > 0 && boost_current > 0 && boost_gain >= 0 && boost_conductance > 0 &&
          startup_delay >= 0 && core_delay >= 0 && boost_release_charge >= 0 && vref_mid > 0 &&
          reference_time_constant > 0 && reference_frequency > 0 && settle_delay >= 0 &&
          settle_time_constant > 0 && settle_frequency > 0))
      $fatal(1, "leywake_model: %s gives a capacitance, current, time or resistance out of range", file);
  end

  // Static VREF at the pins' code, temperature and supply
  real code, warmer, target;
  always @* begin
    code   = real'(trim) - MID_CODE;
    warmer = temp - REFERENCE_TEMPERATURE;
    target = vref_mid + trim_bit0 * trim[0] + trim_bit1 * trim[1] + trim_bit2 * trim[2] + trim_bit3 * (trim[3] - 1.0)
             + temperature_slope * warmer + temperature_curvature * warmer * warmer
             + trim_temperature_slope * code * warmer + supply_slope * (avdd - supply_reference);
  end

  // State
  real    load_average, current, level, settled, ring, ring_rate, previous;
  real    distance, discharge_decay, load_decay, buffer_decay, buffer_conductance, per_charge;
  real    ring_keep, ring_from_rate, ring_rate_from, ring_rate_keep;
  real    settle, settle_rate, settle_keep, settle_from_rate, settle_rate_from, settle_rate_keep;
  longint awake, startup_steps, core_steps, settle_steps;
  logic   boost_before;

  // Clear every loop's state, as while EN is low
  task automatic clear_state;
    awake = 0;
    alive = 1'b0;
    load_average = 0.0;
    current = 0.0;
    ring = 0.0;
    ring_rate = 0.0;
    settle = 0.0;
    settle_rate = 0.0;
    boost_before = 1'b0;
  endtask

  initial begin
    vref = 0.0;
    idd = 0.0;
    clear_state();

    // constants of one step, once the parameters are in
    #0;
    discharge_decay    = $exp(-STEP / discharge_time_constant);
    load_decay         = $exp(-STEP / load_time_constant);
    buffer_decay       = $exp(-STEP / buffer_time_constant);
    buffer_conductance = capacitance / buffer_time_constant;
    per_charge         = STEP / capacitance;
    startup_steps      = longint'($ceil(startup_delay / STEP));
    core_steps         = longint'($ceil(core_delay / STEP));
    settle_steps       = (settle_delay > STEP) ? longint'($ceil(settle_delay / STEP)) : 1;

    // the reference's rings are damped oscillators, stepped exactly
    oscillator(reference_time_constant, reference_frequency, ring_keep, ring_from_rate, ring_rate_from, ring_rate_keep);
    oscillator(settle_time_constant, settle_frequency, settle_keep, settle_from_rate, settle_rate_from, settle_rate_keep);
  end

  // One step of x'' + 2 x' / tau + (1 / tau^2 + w^2) x = 0
  task automatic oscillator(input real tau, input real frequency, output real keep, output real from_rate,
                            output real rate_from, output real rate_keep);
    real damping, omega, decay, cosine, sine;
    damping   = 1.0 / tau;
    omega     = 2.0 * PI * frequency;
    decay     = $exp(-damping * STEP);
    cosine    = $cos(omega * STEP);
    sine      = $sin(omega * STEP);
    keep      = decay * (cosine + damping / omega * sine);
    from_rate = decay * sine / omega;
    rate_from = -decay * (damping * damping + omega * omega) * sine / omega;
    rate_keep = decay * (cosine - damping / omega * sine);
  endtask

  // Step the state equations
  always #(STEP_NS) begin
    if (!en) begin
      // dead state: VREF discharged, every loop off
      clear_state();
      vref = vref * discharge_decay;
      idd = idd_off;
    end else begin
      awake = awake + 1;
      alive = (awake > startup_steps);

      // take the boost's release charge as BOOST falls
      if (boost_before && !boost) vref = vref - boost_release_charge / capacitance;
      boost_before = boost;

      // low-pass the load that the loop carries at DC
      load_average = iload + (load_average - iload) * load_decay;

      // kick the reference's ring with the charge drawn, then let it ring
      ring = ring + reference_kick * iload * STEP;
      ring_rate = ring_rate + reference_kick_rate * iload * STEP;
      previous = ring;
      ring = ring_keep * ring + ring_from_rate * ring_rate;
      ring_rate = ring_rate_from * previous + ring_rate_keep * ring_rate;

      // settle the reference after its start-up
      if (awake == settle_steps) begin
        settle = settle_level;
        settle_rate = settle_slope;
      end else begin
        previous = settle;
        settle = settle_keep * settle + settle_from_rate * settle_rate;
        settle_rate = settle_rate_from * previous + settle_rate_keep * settle_rate;
      end

      if (awake <= core_steps) begin
        // core not up yet, nothing drives VREF
        current = 0.0;
        vref = vref - iload * per_charge;
      end else if (boost) begin
        // follower from vbg: a square law below its end level, vbg minus its overdrive, up to a current limit
        // M1 and M2 are off VREF while BOOST is high, so the buffer adds nothing.
        distance = target + settle + buffer_offset - boost_overdrive - vref;
        current = (distance > 0.0) ? boost_gain * distance * distance + boost_conductance * distance : 0.0;
        if (current > boost_current) current = boost_current;
        vref = vref + (current - iload) * per_charge;
      end else begin
        // buffer: a first-order loop with slew limits onto the ringing reference, drooping by its DC output resistance
        level = target + settle + ring - output_resistance * load_average;
        current = load_average + buffer_conductance * (level - vref);
        if (current > buffer_source_current || current < -buffer_sink_current) begin
          current = (current > 0.0) ? buffer_source_current : -buffer_sink_current;
          vref = vref + (current - iload) * per_charge;
        end else begin
          settled = level + (load_average - iload) / buffer_conductance;
          vref = settled + (vref - settled) * buffer_decay;
        end
      end

      if (!alive) idd = idd_startup;
      else if (boost) idd = idd_on + idd_boost + current;
      else idd = idd_on;
    end
  end

endmodule
