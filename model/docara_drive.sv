// Drives the model for the model bench: a PWL input from a file or a sine, the 10 MHz
// clk of the transistor benches, and the output read at every falling clk edge.

`timescale 1ns / 1ps

module docara_drive;

  localparam real TWO_PI = 6.283185307179586;

  logic clk = 1'b0;
  real inp, inn;
  real outp, outn;
  logic ready;

  docara #(
`include "model_params.svh"
  ) dut (
      .clk(clk),
      .inp(inp),
      .inn(inn),
      .outp(outp),
      .outn(outn),
      .ready(ready)
  );

  // stimulus: PWL breakpoints (ns, inp, inn) or a differential sine about input_cm
  localparam integer MAX_POINTS = 4096;
  real point_t[0:MAX_POINTS-1];
  real point_p[0:MAX_POINTS-1];
  real point_n[0:MAX_POINTS-1];
  integer points = 0;
  real sine_hz = 0.0;
  real sine_amplitude = 0.0;
  real input_cm = 0.9;
  integer reads = 0;
  integer out_file;
  string stimulus_name, out_name;

  // clk as in the benches: rising at 50 ns, then every 100 ns
  initial begin
    #50;
    forever begin
      clk = 1'b1;
      #50;
      clk = 1'b0;
      #50;
    end
  end

  function automatic real pwl_at(input real t, input integer side);
    integer index;
    real fraction;
    pwl_at = (side == 0) ? point_p[points-1] : point_n[points-1];
    for (index = 1; index < points; index = index + 1) begin
      if (t < point_t[index]) begin
        fraction = (t - point_t[index-1]) / (point_t[index] - point_t[index-1]);
        if (side == 0) pwl_at = point_p[index-1] + fraction * (point_p[index] - point_p[index-1]);
        else pwl_at = point_n[index-1] + fraction * (point_n[index] - point_n[index-1]);
        return pwl_at;
      end
    end
  endfunction

  initial begin
    integer file, count;
    real t, p, n;
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("reads=%d", reads)) $fatal(1, "no +reads=N");
    if ($value$plusargs("stimulus=%s", stimulus_name)) begin
      file = $fopen(stimulus_name, "r");
      if (file == 0) $fatal(1, "cannot open %s", stimulus_name);
      while (!$feof(file) && points < MAX_POINTS) begin
        count = $fscanf(file, "%f %f %f\n", t, p, n);
        if (count == 3) begin
          point_t[points] = t;
          point_p[points] = p;
          point_n[points] = n;
          points = points + 1;
        end else if (count != -1) $fatal(1, "garbled line %0d in %s", points + 1, stimulus_name);
      end
      if (points == MAX_POINTS && $fscanf(file, "%f %f %f\n", t, p, n) == 3)
        $fatal(1, "%s holds more than %0d points", stimulus_name, MAX_POINTS);
      $fclose(file);
      if (points < 2) $fatal(1, "%s holds fewer than two points", stimulus_name);
    end else begin
      if (!$value$plusargs("sine_hz=%f", sine_hz)) $fatal(1, "no +stimulus=FILE or +sine_hz=F");
      if (!$value$plusargs("sine_amplitude=%f", sine_amplitude)) $fatal(1, "no +sine_amplitude=V");
    end
    void'($value$plusargs("input_cm=%f", input_cm));
    out_file = $fopen(out_name, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_name);
  end

  // input refreshed every 0.25 ns
  always #0.25 begin
    if (points > 0) begin
      inp = pwl_at($realtime, 0);
      inn = pwl_at($realtime, 1);
    end else begin
      inp = input_cm + 0.5 * sine_amplitude * $sin(TWO_PI * sine_hz * $realtime * 1.0e-9);
      inn = input_cm - 0.5 * sine_amplitude * $sin(TWO_PI * sine_hz * $realtime * 1.0e-9);
    end
  end

  // the converter's sample
  integer count_reads = 0;
  always @(negedge clk) begin
    $fdisplay(out_file, "%.4f %.12e %.12e", $realtime, outp, outn);
    count_reads = count_reads + 1;
    if (count_reads == reads) begin
      $fclose(out_file);
      $finish;
    end
  end

endmodule
