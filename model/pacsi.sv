// Real-number model of the pacsi track-and-hold, with its parameters fitted from block runs.
// On phase 1 the memory current follows the current that enters the cell with the fine loop's time
// constant, which falls as a power of the memory current. At the fall of p1 the held current takes
// the static error of the read path and the injection error, both polynomials of the sampled current.
// On phase 2 the output settles from the keep-alive level to the held current.
`timescale 1ps / 1fs

module pacsi_model #(
  parameter real STEP = 20e-12              // seconds between ticks
) (
  input  logic tick,
  input  logic p1,
  input  logic p2,
  input  real  i_sense,                      // the sense mirror's ideal current, A
  output real  i_out                         // current into the load, A
);

  // Fitted parameters, in uA and ns
  real static_ua[3];
  real injection_ua[4];
  real loss_ua[3];
  real fine_tau_ns, fine_exponent;
  real read_tau_ns, read_slope_ns;
  real keep_alive_ua, j_ua;

  real i_memory, i_held, i_read;
  logic p1_before;

  // Variable of every polynomial: 0 at 100 uA of input, +/-1 at 50 and 150 uA
  function automatic real scaled(input real current);
    return (current * 1e6 - 100.0) / 50.0;
  endfunction

  function automatic real static_error(input real current);
    real x = scaled(current);
    return 1e-6 * (static_ua[0] + x * (static_ua[1] + x * static_ua[2]));
  endfunction

  function automatic real injection(input real current);
    real x = scaled(current);
    return 1e-6 * (injection_ua[0] + x * (injection_ua[1] + x * (injection_ua[2] + x * injection_ua[3])));
  endfunction

  // The sense mirror's 100 kOhm takes a share that follows the voltage of in, so the loss is a
  // function of the current that enters. Each pass shrinks the error about a hundredfold.
  function automatic real entering(input real sense);
    real current = sense;
    for (int pass = 0; pass < 3; pass++) begin
      real x = scaled(current);
      current = sense - 1e-6 * (loss_ua[0] + x * (loss_ua[1] + x * loss_ua[2]));
    end
    return current;
  endfunction

  function automatic real fine_tau(input real current);
    real memory = current * 1e6 + j_ua;
    return 1e-9 * fine_tau_ns * $pow(memory / (j_ua + 100.0), -fine_exponent);
  endfunction

  function automatic real read_tau(input real current);
    return 1e-9 * (read_tau_ns + read_slope_ns * scaled(current));
  endfunction

  // Parameters
  initial begin
    string path, name;
    real value;
    int file, found;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "pacsi_model: no +parameters= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pacsi_model: can't open %s", path);
    found = 0;
    while ($fscanf(file, "%s %f", name, value) == 2) begin
      found++;
      case (name)
        "static_0_ua": static_ua[0] = value;
        "static_1_ua": static_ua[1] = value;
        "static_2_ua": static_ua[2] = value;
        "injection_0_ua": injection_ua[0] = value;
        "injection_1_ua": injection_ua[1] = value;
        "injection_2_ua": injection_ua[2] = value;
        "injection_3_ua": injection_ua[3] = value;
        "loss_0_ua": loss_ua[0] = value;
        "loss_1_ua": loss_ua[1] = value;
        "loss_2_ua": loss_ua[2] = value;
        "fine_tau_ns": fine_tau_ns = value;
        "fine_exponent": fine_exponent = value;
        "read_tau_ns": read_tau_ns = value;
        "read_slope_ns": read_slope_ns = value;
        "keep_alive_ua": keep_alive_ua = value;
        "j_ua": j_ua = value;
        default: $fatal(1, "pacsi_model: %s names no parameter %s", path, name);
      endcase
    end
    $fclose(file);
    if (found != 16) $fatal(1, "pacsi_model: %s gives %0d parameters, not 16", path, found);
    if (fine_tau_ns <= 0.0 || read_tau_ns <= 0.0) $fatal(1, "pacsi_model: a time constant in %s is not positive", path);
    i_memory = 100e-6;
    i_held = 100e-6;
    i_read = keep_alive_ua * 1e-6;
    p1_before = 1'b0;
  end

  // Track on phase 1, hold at its fall, read on phase 2
  always @(posedge tick) begin
    real i_in;
    i_in = entering(i_sense);
    if (p1)
      i_memory <= i_in + (i_memory - i_in) * $exp(-STEP / fine_tau(i_memory));
    if (p1_before && !p1)
      i_held <= i_memory + static_error(i_memory) + injection(i_memory);
    if (p2)
      i_read <= i_held + (i_read - i_held) * $exp(-STEP / read_tau(i_held));
    else
      i_read <= keep_alive_ua * 1e-6;
    p1_before <= p1;
  end

  assign i_out = i_read;

endmodule
