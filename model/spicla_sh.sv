// Real-number model of the Spicla fully differential sample-and-hold macro.
`timescale 1ns / 1ps

module spicla_sh #(
    parameter real STEP_NS = 20.0  // output update interval
) (
    input  real vdd,
    input  real vss,
    input  real inp,
    input  real inn,
    output real outp,
    output real outn,
    input  real vcm,
    input  real iref,  // A, into the pin
    input  wire clk,   // high: sample, low: hold
    input  wire trim0,
    input  wire trim1,
    input  wire trim2
);

  // PARAMETERS OF ONE CORNER (fitted by benches/model.py, read at time 0)
  real gain_error_pct [0:7];  // hold gain error at each trim code
  real gain_cubic_per_v2;     // swing-dependent gain: held += a3 v^3
  real pedestal_v;            // held output at zero input
  real pedestal_even_per_v;   // signal-dependent pedestal: held += p2 v^2
  real reset_v;               // differential output in the sample phase
  real out_cm_v;              // output common mode less vcm
  real slew_v_per_us;         // differential slew rate
  real tau_us;                // small-signal settling time constant
  real class_ab_knee_v;       // error above which the class AB stage speeds settling up
  real hold_start_ns;         // hold phase begins this long after clk falls
  real response_delay_ns;     // output starts to move this long after the hold begins
  real noise_v_rms;           // input-referred noise of a held sample

  // OPTIONS
  integer seed = 1;
  bit noiseless = 0;

  // STATE
  real vdiff = 0.0;   // differential output
  real target = 0.0;  // value the output moves to
  real vin, held;
  bit warned = 0;
  wire [2:0] code = {trim2, trim1, trim0};

  // PARAMETER FILE
  // Lines "name value" in this order, '#' lines skipped. Any other name, a missing line or an
  // unparsed value stops the simulation, so that no parameter is left at an assumed value.
  task automatic read_entry(input integer fd, input string path, input string expected, output real value);
    string line, name, rest;
    integer count;
    count = 0;
    while (count == 0 && !$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if ($sscanf(line, "%s", name) == 1 && name[0] != "#") begin
        count = $sscanf(line, "%s %f %s", name, value, rest);
        if (count != 2) $fatal(1, "spicla_sh: %s: unparsed line for %s: %s", path, expected, line);
        if (name != expected) $fatal(1, "spicla_sh: %s: %s found where %s belongs", path, name, expected);
        if (value != value) $fatal(1, "spicla_sh: %s: %s is not a number", path, expected);
      end
    end
    if (count == 0) $fatal(1, "spicla_sh: %s: %s missing", path, expected);
  endtask

  task automatic read_parameters(input string path);
    integer fd;
    string line, name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "spicla_sh: cannot open parameter file %s", path);
    for (int k = 0; k < 8; k++) begin
      read_entry(fd, path, $sformatf("gain_error_pct_code%0d", k), value);
      gain_error_pct[k] = value;
    end
    read_entry(fd, path, "gain_cubic_per_v2", gain_cubic_per_v2);
    read_entry(fd, path, "pedestal_v", pedestal_v);
    read_entry(fd, path, "pedestal_even_per_v", pedestal_even_per_v);
    read_entry(fd, path, "reset_v", reset_v);
    read_entry(fd, path, "out_cm_v", out_cm_v);
    read_entry(fd, path, "slew_v_per_us", slew_v_per_us);
    read_entry(fd, path, "tau_us", tau_us);
    read_entry(fd, path, "class_ab_knee_v", class_ab_knee_v);
    read_entry(fd, path, "hold_start_ns", hold_start_ns);
    read_entry(fd, path, "response_delay_ns", response_delay_ns);
    read_entry(fd, path, "noise_v_rms", noise_v_rms);
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if ($sscanf(line, "%s", name) == 1 && name[0] != "#")
        $fatal(1, "spicla_sh: %s: unexpected entry after the last parameter: %s", path, line);
    end
    $fclose(fd);
    if (slew_v_per_us <= 0.0 || tau_us <= 0.0 || class_ab_knee_v <= 0.0 || response_delay_ns < 0.0)
      $fatal(1, "spicla_sh: %s: slew, tau and knee must be positive and the delay not negative", path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("spicla_sh_parameters=%s", path))
      $fatal(1, "spicla_sh: no +spicla_sh_parameters=FILE");
    read_parameters(path);
    void'($value$plusargs("spicla_sh_seed=%d", seed));
    noiseless = $test$plusargs("spicla_sh_noiseless");
  end

  // OPERATING CONDITIONS
  wire powered = (vdd - vss) > 1.2 && iref > 20e-9;
  wire in_range = (vdd - vss) >= 1.62 && (vdd - vss) <= 1.98 && iref >= 70e-9 && iref <= 130e-9;

  always @(negedge clk)
    if (powered && !in_range && !warned) begin
      $warning("spicla_sh: supply %g V or reference %g nA outside the datasheet's range", vdd - vss, iref * 1e9);
      warned = 1;
    end

  // KT/C AND OTA NOISE: one Gaussian draw per held sample
  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // HELD VALUE: sampled when clk falls
  always @(negedge clk) begin
    vin = inp - inn;
    held = (1.0 + gain_error_pct[code] / 100.0) * vin   // gain error at the code in use
         + gain_cubic_per_v2 * vin ** 3                  // swing-dependent gain
         + pedestal_v + pedestal_even_per_v * vin ** 2;  // pedestal
    if (!noiseless) held = held + noise_v_rms * gaussian();
    #(hold_start_ns + response_delay_ns) if (!clk) target = held;
  end

  // RESET: the flip-around loop returns to its reset level while sampling
  always @(posedge clk) target = reset_v;

  // SLEWING, THEN CLASS AB SETTLING
  // The class AB stage settles the error e at the rate (knee / tau) sinh(|e| / knee), at most the
  // slew rate: linear with tau for small errors, faster for large ones. Over one step it solves
  // tanh(|e| / 2 knee) = tanh(|e0| / 2 knee) exp(-t / tau).
  always #(STEP_NS) begin
    real error, magnitude;
    error = target - vdiff;
    magnitude = (error < 0.0) ? -error : error;
    if (class_ab_knee_v / tau_us * $sinh(magnitude / class_ab_knee_v) > slew_v_per_us)
      magnitude = magnitude - slew_v_per_us * STEP_NS / 1000.0;
    else
      magnitude = 2.0 * class_ab_knee_v
                * $atanh($tanh(magnitude / (2.0 * class_ab_knee_v)) * $exp(-STEP_NS / 1000.0 / tau_us));
    if (magnitude < 0.0) magnitude = 0.0;
    vdiff = (error < 0.0) ? target + magnitude : target - magnitude;
  end

  // OUTPUTS
  always @(vdiff, vcm, powered, vss) begin
    outp = powered ? vcm + out_cm_v + vdiff / 2.0 : vss;
    outn = powered ? vcm + out_cm_v - vdiff / 2.0 : vss;
  end

endmodule
