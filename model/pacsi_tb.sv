// Sine into the pacsi model on the fitted clock, one held sample written at each read instant
`timescale 1ps / 1fs

module pacsi_tb;

  localparam real STEP = 20e-12;
  localparam real PI = 3.14159265358979323846;

  real period, p1_rise, p1_fall, p2_rise, p2_fall, read_at;
  real bias_ua, amplitude_ua, frequency_hz;
  int periods;
  string timing_path, held_path;

  logic tick, p1, p2;
  real i_sense, i_out;

  pacsi_model #(.STEP(STEP)) dut (.tick(tick), .p1(p1), .p2(p2), .i_sense(i_sense), .i_out(i_out));

  // Clock timing, in ns phase_time a period
  task automatic load_timing(input string path);
    string name;
    real value;
    int file, found;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pacsi_tb: can't open %s", path);
    found = 0;
    while ($fscanf(file, "%s %f", name, value) == 2) begin
      found++;
      case (name)
        "period_ns": period = value * 1e-9;
        "p1_rise_ns": p1_rise = value * 1e-9;
        "p1_fall_ns": p1_fall = value * 1e-9;
        "p2_rise_ns": p2_rise = value * 1e-9;
        "p2_fall_ns": p2_fall = value * 1e-9;
        "read_ns": read_at = value * 1e-9;
        default: $fatal(1, "pacsi_tb: %s names no timing %s", path, name);
      endcase
    end
    $fclose(file);
    if (found != 6) $fatal(1, "pacsi_tb: %s gives %0d timings, not 6", path, found);
  endtask

  initial begin
    real t, phase_time, last;
    int file, sample;
    longint steps;
    if (!$value$plusargs("timing=%s", timing_path)) $fatal(1, "pacsi_tb: no +timing= file");
    if (!$value$plusargs("held=%s", held_path)) $fatal(1, "pacsi_tb: no +held= file");
    if (!$value$plusargs("bias_ua=%f", bias_ua)) $fatal(1, "pacsi_tb: no +bias_ua=");
    if (!$value$plusargs("amplitude_ua=%f", amplitude_ua)) $fatal(1, "pacsi_tb: no +amplitude_ua=");
    if (!$value$plusargs("frequency_hz=%f", frequency_hz)) $fatal(1, "pacsi_tb: no +frequency_hz=");
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "pacsi_tb: no +periods=");
    load_timing(timing_path);
    file = $fopen(held_path, "w");
    if (file == 0) $fatal(1, "pacsi_tb: can't write %s", held_path);

    // The read of the sample of period n lies in period n + 1
    tick = 1'b0;
    last = 0.0;
    steps = longint'((periods + 1) * period / STEP);
    for (longint k = 0; k < steps; k++) begin
      t = k * STEP;
      phase_time = t - $floor(t / period) * period;
      p1 = phase_time >= p1_rise && phase_time < p1_fall;
      p2 = phase_time >= p2_rise || phase_time < p2_fall;
      i_sense = 1e-6 * (bias_ua + amplitude_ua * $sin(2.0 * PI * frequency_hz * t));
      #10 tick = 1'b1;
      #10 tick = 1'b0;
      if (k > 0 && last < read_at && phase_time >= read_at) begin
        sample = int'($floor(t / period)) - 1;
        if (sample >= 0 && sample < periods) $fdisplay(file, "%0d %.12e", sample, i_out);
      end
      last = phase_time;
    end
    $fclose(file);
    $finish;
  end

endmodule
