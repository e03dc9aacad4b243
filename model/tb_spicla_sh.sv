// Testbench of the Spicla model: drives a level list or a coherent sine and writes held samples and trajectories.
`timescale 1ns / 1ps

module tb_spicla_sh;

  localparam real PERIOD_NS = 50000.0;  // 20 kS/s
  localparam real INPUT_STEP_NS = 100.0;

  real vdd = 1.8, vss = 0.0, vcm = 0.9, iref = 100e-9;
  real inp, inn, outp, outn;
  reg clk = 1'b1;
  reg [2:0] code;

  spicla_sh dut (.vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm),
                 .iref(iref), .clk(clk), .trim0(code[0]), .trim1(code[1]), .trim2(code[2]));

  // STIMULUS
  real levels [0:4095];
  integer count = 0;
  integer sine_cycles = 0;
  real amplitude;
  real vd = 0.0;

  task automatic read_levels(input string path);
    integer fd;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb: cannot open %s", path);
    while ($fscanf(fd, "%f", value) == 1) begin
      if (count > 4095) $fatal(1, "tb: more than 4096 levels in %s", path);
      levels[count] = value;
      count = count + 1;
    end
    if (!$feof(fd)) $fatal(1, "tb: unparsed entry after %0d levels in %s", count, path);
    $fclose(fd);
    if (count == 0) $fatal(1, "tb: no level in %s", path);
  endtask

  // each level is held through its sample phase and changed in the middle of the previous hold
  function automatic real level_at(input real t_ns);
    integer k;
    k = (t_ns < 0.75 * PERIOD_NS) ? 0 : $rtoi((t_ns - 0.75 * PERIOD_NS) / PERIOD_NS) + 1;
    return levels[(k < count) ? k : count - 1];
  endfunction

  // sample k is taken at (k + 0.5) periods, where the sine's phase is 2 pi cycles k / count
  function automatic real sine_at(input real t_ns);
    return amplitude * $sin(2.0 * 3.14159265358979 * sine_cycles * (t_ns - 0.5 * PERIOD_NS) / (count * PERIOD_NS));
  endfunction

  // updated half a step off the clock edges, so that no update races a sampling edge
  initial begin
    #(INPUT_STEP_NS / 2.0);
    forever begin
      vd = sine_cycles ? sine_at($realtime) : level_at($realtime);
      inp = vcm + vd / 2.0;
      inn = vcm - vd / 2.0;
      #(INPUT_STEP_NS);
    end
  end

  // CLOCK: high = sample, first half of each period
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // TRAJECTORY: differential output at given times after each falling edge
  // Each is read 1 ps late, so that a model update due at that very time has taken effect.
  localparam real READ_DELAY_NS = 0.001;
  real instants [0:15];
  integer instant_count = 0;
  integer trajectory_fd = 0;

  task automatic read_instants(input string path);
    integer fd;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb: cannot open %s", path);
    while ($fscanf(fd, "%f", value) == 1) begin
      if (instant_count > 15) $fatal(1, "tb: more than 16 instants in %s", path);
      if (value <= ((instant_count > 0) ? instants[instant_count - 1] : 0.0))
        $fatal(1, "tb: instant %g ns in %s is not after the one before", value, path);
      if (value > PERIOD_NS / 2.0 - 200.0)
        $fatal(1, "tb: instant %g ns in %s is past the hold phase's reading", value, path);
      instants[instant_count] = value;
      instant_count = instant_count + 1;
    end
    if (!$feof(fd)) $fatal(1, "tb: unparsed entry after %0d instants in %s", instant_count, path);
    $fclose(fd);
    if (instant_count == 0) $fatal(1, "tb: no instant in %s", path);
  endtask

  always @(negedge clk)
    if (trajectory_fd != 0) begin
      #(instants[0] + READ_DELAY_NS) $fwrite(trajectory_fd, "%.9e", outp - outn);
      for (int k = 1; k < instant_count; k++)
        #(instants[k] - instants[k - 1]) $fwrite(trajectory_fd, " %.9e", outp - outn);
      $fwrite(trajectory_fd, "\n");
    end

  // HELD SAMPLES: input at the falling edge, output just before the rising edge
  integer out_fd;
  real sampled;
  always @(negedge clk) sampled = inp - inn;

  initial begin
    string levels_path, held_path, instants_path, trajectory_path;
    integer code_value;
    if (!$value$plusargs("held=%s", held_path)) $fatal(1, "tb: no +held=FILE");
    if (!$value$plusargs("code=%d", code_value)) $fatal(1, "tb: no +code=N");
    code = code_value;
    void'($value$plusargs("vdd=%f", vdd));
    vcm = vdd / 2.0;
    if ($value$plusargs("levels=%s", levels_path)) begin
      read_levels(levels_path);
    end else if ($value$plusargs("sine_cycles=%d", sine_cycles)) begin
      if (!$value$plusargs("samples=%d", count)) $fatal(1, "tb: no +samples=N for the sine");
      if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb: no +amplitude=V for the sine");
    end else begin
      $fatal(1, "tb: no +levels=FILE or +sine_cycles=M");
    end
    if ($value$plusargs("instants=%s", instants_path)) begin
      read_instants(instants_path);
      if (!$value$plusargs("trajectory=%s", trajectory_path)) $fatal(1, "tb: no +trajectory=FILE for the instants");
      trajectory_fd = $fopen(trajectory_path, "w");
      if (trajectory_fd == 0) $fatal(1, "tb: cannot write %s", trajectory_path);
    end
    inp = vcm;
    inn = vcm;
    out_fd = $fopen(held_path, "w");
    if (out_fd == 0) $fatal(1, "tb: cannot write %s", held_path);
    repeat (count) begin
      @(negedge clk);
      #(PERIOD_NS / 2.0 - 100.0);
      $fdisplay(out_fd, "%.9e %.9e", sampled, outp - outn);
    end
    $fclose(out_fd);
    if (trajectory_fd != 0) $fclose(trajectory_fd);
    $finish;
  end

endmodule
