// Real-number model of the dsm modulator, updated once in each clock phase.
`timescale 1ns / 1ps

`define DSM_NO_VALUE (-1.0e300)   // marks a block parameter that no caller has set

module dsm_model #(
  parameter real INPUT_DC = 0.0,           // fraction of full scale
  parameter real INPUT_AMPLITUDE = 0.0,    // fraction of full scale, sine
  parameter real INPUT_FREQ_HZ = 0.0,
  parameter integer SEED = 1,

  // BLOCK PARAMETERS
  // Each one comes from the block simulations at the run's corner. The default is no value,
  // and a run that leaves one unset stops at time 0 with its name.
  parameter real OTA_GAIN_DB = `DSM_NO_VALUE,       // first OTA DC gain after trim
  parameter real INTEGRATOR1_GAIN = `DSM_NO_VALUE,  // x1 step over (u - v), from the transistor step
  parameter real WINDOW_NS = `DSM_NO_VALUE,         // delayed phase 2 rising to phase 2 falling
  parameter real KICK_POS = `DSM_NO_VALUE,          // wrong-way output kick over the step, rising step
  parameter real SLEW_POS_V_PER_US = `DSM_NO_VALUE, // differential
  parameter real TAU_POS_NS = `DSM_NO_VALUE,
  parameter real TAIL_POS = `DSM_NO_VALUE,          // bias-line tail over the travel
  parameter real TAIL_TAU_POS_NS = `DSM_NO_VALUE,
  parameter real KICK_NEG = `DSM_NO_VALUE,          // as above, falling step
  parameter real SLEW_NEG_V_PER_US = `DSM_NO_VALUE,
  parameter real TAU_NEG_NS = `DSM_NO_VALUE,
  parameter real TAIL_NEG = `DSM_NO_VALUE,
  parameter real TAIL_TAU_NEG_NS = `DSM_NO_VALUE,
  parameter real OFFSET_MV = `DSM_NO_VALUE,         // comparator, differential input
  parameter real NOISE_V2 = `DSM_NO_VALUE           // in band, differential, referred to the input
) (
  input  logic clk,
  input  logic rst_n,
  output logic dout
);

  // CONSTANTS
  localparam real FULL_SCALE_V = 1.0;      // VREFP - VREFN, differential peak
  localparam real OSR = 128.0;
  localparam real PI = 3.14159265358979;
  localparam real PHASE1_NS = 78.0;        // CLK high, 156.25 ns period at 48 % low duty

  // CAPACITORS, PF PER SIDE
  // CP is the OTA input pair and the summing-node wire, an estimate, and CL the 1 pF load
  // with the output wire. Cs1 follows the measured gain of integrator 1 over the drawn Ci1.
  localparam real CI1 = 6.0, CP1 = 0.3, CL1 = 1.05;
  localparam real CS1 = INTEGRATOR1_GAIN * CI1;
  localparam real CS2 = 0.5, CD2 = 0.25, CI2 = 1.0, CP2 = 0.3, CL2 = 1.05;

  // DERIVED LOOP TERMS
  localparam real GAIN = 10.0 ** (OTA_GAIN_DB / 20.0);
  localparam real RATIO1 = INTEGRATOR1_GAIN;                 // Cs1 / Ci1 as the step shows it
  localparam real LEAK1 = (1.0 + (1.0 + CP1 / CI1) / GAIN) / (1.0 + (1.0 + RATIO1 + CP1 / CI1) / GAIN);
  localparam real DIVIDE2 = 1.0 + (1.0 + (CS2 + CD2 + CP2) / CI2) / GAIN;
  localparam real LEAK2 = (1.0 + (1.0 + CP2 / CI2) / GAIN) / DIVIDE2;
  localparam real GAIN2_X1 = CS2 / CI2 / DIVIDE2;
  localparam real GAIN2_V = CD2 / CI2 / DIVIDE2;

  // SETTLING TERMS
  // Only the charge still on Cs1 when phase 2 ends is lost. The rest of the output error is
  // charge already on Ci1, which the OTA finishes moving in phase 1.
  localparam real LOST1 = RATIO1 / (1.0 + RATIO1 + CP1 / CI1);
  localparam real LOST2 = (CS2 + CD2) / (CS2 + CD2 + CI2 + CP2);
  localparam real SERIES1 = CI1 * CL1 / (CI1 + CL1);
  localparam real SERIES2 = CI2 * CL2 / (CI2 + CL2);
  localparam real LOAD1_PHASE2 = (CL1 + CI1 * (CS1 + CP1) / (CI1 + CS1 + CP1)) * (CI1 + CS1 + CP1) / CI1;
  localparam real LOAD1_PHASE1 = (CL1 + CS2 + CI1 * CP1 / (CI1 + CP1)) * (CI1 + CP1) / CI1;
  localparam real LOAD2_PHASE2 = (CL2 + CI2 * (CS2 + CD2 + CP2) / (CI2 + CS2 + CD2 + CP2))
                                 * (CI2 + CS2 + CD2 + CP2) / CI2;
  localparam real TAU1_PHASE1 = LOAD1_PHASE1 / LOAD1_PHASE2;   // over the phase 2 time constant
  localparam real TAU2_PHASE2 = LOAD2_PHASE2 / LOAD1_PHASE2;
  localparam real SAMPLE_KICK = CS2 / (CS2 + CL1 + CI1 * CP1 / (CI1 + CP1));
  localparam real KICK2 = CI2 * CI2 / ((CI2 + CL2) * (CS2 + CD2 + CP2 + SERIES2));

  // NOISE
  localparam real NOISE_SIGMA = $sqrt(NOISE_V2 * OSR) / FULL_SCALE_V;

  // STATE
  // Every state has its reset value from time 0 as well, so that a bench that holds rst_n
  // low from the start without a clock edge still begins from reset.
  real x1 = 0.0;            // integrator 1 output at the end of phase 2, differential, V
  real x1_sampled = 0.0;    // the same as Cs2 holds it when phase 1 ends
  real x2 = 0.0;            // integrator 2 output
  real x1_left_main = 0.0;  // settling left at the end of phase 2, carried into phase 1
  real x1_left_tail = 0.0;
  real x1_tau_ns = TAU_POS_NS;          // pole and tail of the step that left them
  real x1_tail_tau_ns = TAIL_TAU_POS_NS;
  real u = 0.0;
  real v = -1.0;
  integer seed = SEED;

  initial dout = 1'b0;

  // PARAMETER CHECK
  initial begin
    integer unset;
    unset = 0;
    unset += missing("OTA_GAIN_DB", OTA_GAIN_DB);
    unset += missing("INTEGRATOR1_GAIN", INTEGRATOR1_GAIN);
    unset += missing("WINDOW_NS", WINDOW_NS);
    unset += missing("KICK_POS", KICK_POS);
    unset += missing("SLEW_POS_V_PER_US", SLEW_POS_V_PER_US);
    unset += missing("TAU_POS_NS", TAU_POS_NS);
    unset += missing("TAIL_POS", TAIL_POS);
    unset += missing("TAIL_TAU_POS_NS", TAIL_TAU_POS_NS);
    unset += missing("KICK_NEG", KICK_NEG);
    unset += missing("SLEW_NEG_V_PER_US", SLEW_NEG_V_PER_US);
    unset += missing("TAU_NEG_NS", TAU_NEG_NS);
    unset += missing("TAIL_NEG", TAIL_NEG);
    unset += missing("TAIL_TAU_NEG_NS", TAIL_TAU_NEG_NS);
    unset += missing("OFFSET_MV", OFFSET_MV);
    unset += missing("NOISE_V2", NOISE_V2);
    if (unset > 0) $fatal(1, "dsm_model: %0d block parameters have no value", unset);
  end

  function automatic integer missing(input string name, input real value);
    if (value == `DSM_NO_VALUE) $display("dsm_model: parameter %s has no value", name);
    return value == `DSM_NO_VALUE;
  endfunction

  task automatic clear();
    x1 = 0.0;
    x1_sampled = 0.0;
    x2 = 0.0;
    x1_left_main = 0.0;
    x1_left_tail = 0.0;
    x1_tau_ns = TAU_POS_NS;
    x1_tail_tau_ns = TAIL_TAU_POS_NS;
    u = 0.0;
    v = -1.0;
    seed = SEED;
    dout <= 1'b0;
  endtask

  // SETTLING
  // Output still to travel after time_ns, when the output starts travel away from its
  // target: the single pole slews while it would ask for more than the slew rate.
  function automatic real pole_left(input real travel, input real tau_ns,
                                    input real slew_v_per_ns, input real time_ns);
    real size, linear_ns, sign;
    size = (travel < 0.0) ? -travel : travel;
    sign = (travel < 0.0) ? -1.0 : 1.0;
    if (size <= slew_v_per_ns * tau_ns)
      return travel * $exp(-time_ns / tau_ns);
    linear_ns = (size - slew_v_per_ns * tau_ns) / slew_v_per_ns;
    if (time_ns <= linear_ns)
      return sign * (size - slew_v_per_ns * time_ns);
    return sign * slew_v_per_ns * tau_ns * $exp(-(time_ns - linear_ns) / tau_ns);
  endfunction

  // Bias lines kicked by the step recover apart from the output pole.
  function automatic real tail_left(input real travel, input real tail, input real tail_tau_ns,
                                    input real time_ns);
    return tail * travel * $exp(-time_ns / tail_tau_ns);
  endfunction

  // Standard normal draw from the seeded generator (Box-Muller).
  function real normal();
    real first, second;
    first = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    second = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  // PHASE 1: COMPARATOR
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      clear();
    else
      v = (x2 > OFFSET_MV * 1e-3) ? 1.0 : -1.0;
  end

  // PHASE 2: INTEGRATION
  // The input is sampled as phase 1 ends, and Cs2 then holds x1 as integrator 1 has settled
  // through phase 1 after the kick of Cs2 itself.
  always @(negedge clk) begin
    real target, step, travel, kick, slew, tau, tail, tail_tau;
    real x1_phase1, x2_target, x2_travel, x2_left, tau1;
    if (rst_n) begin
      u = INPUT_DC + INPUT_AMPLITUDE * $sin(2.0 * PI * INPUT_FREQ_HZ * $realtime * 1e-9)
          + NOISE_SIGMA * normal();

      // integrator 1 through phase 1
      tau1 = TAU1_PHASE1 * x1_tau_ns;
      slew = ((x1 > 0.0) ? SLEW_POS_V_PER_US : SLEW_NEG_V_PER_US) * 1e-3;
      x1_phase1 = x1 - x1_left_main * $exp(-PHASE1_NS / tau1)
                  - x1_left_tail * $exp(-PHASE1_NS / x1_tail_tau_ns);
      x1_sampled = x1_phase1 - pole_left(SAMPLE_KICK * x1, tau1, slew, PHASE1_NS);

      // integrator 2 through phase 2
      x2_target = LEAK2 * x2 + GAIN2_X1 * x1_sampled - GAIN2_V * v * FULL_SCALE_V;
      step = x2_target - x2;
      tau = TAU2_PHASE2 * ((step > 0.0) ? TAU_POS_NS : TAU_NEG_NS);
      slew = ((step > 0.0) ? SLEW_POS_V_PER_US : SLEW_NEG_V_PER_US) * 1e-3;
      tail = (step > 0.0) ? TAIL_POS : TAIL_NEG;
      tail_tau = (step > 0.0) ? TAIL_TAU_POS_NS : TAIL_TAU_NEG_NS;
      x2_travel = step + KICK2 * step;
      x2_left = pole_left((1.0 - tail) * x2_travel, tau, slew, WINDOW_NS)
                + tail_left(x2_travel, tail, tail_tau, WINDOW_NS);
      x2 = x2_target - LOST2 * x2_left;

      // integrator 1 through phase 2
      target = LEAK1 * x1 + RATIO1 * (u - v) * FULL_SCALE_V;
      step = RATIO1 * (u - v) * FULL_SCALE_V;
      kick = (step > 0.0) ? KICK_POS : KICK_NEG;
      slew = ((step > 0.0) ? SLEW_POS_V_PER_US : SLEW_NEG_V_PER_US) * 1e-3;
      tau = (step > 0.0) ? TAU_POS_NS : TAU_NEG_NS;
      tail = (step > 0.0) ? TAIL_POS : TAIL_NEG;
      tail_tau = (step > 0.0) ? TAIL_TAU_POS_NS : TAIL_TAU_NEG_NS;
      travel = target - (x1 - kick * step);
      x1_left_main = pole_left((1.0 - tail) * travel, tau, slew, WINDOW_NS);
      x1_left_tail = tail_left(travel, tail, tail_tau, WINDOW_NS);
      x1 = target - LOST1 * (x1_left_main + x1_left_tail);
      x1_left_main = (1.0 - LOST1) * x1_left_main;
      x1_left_tail = (1.0 - LOST1) * x1_left_tail;
      x1_tau_ns = tau;
      x1_tail_tau_ns = tail_tau;

      dout <= (v > 0.0);
    end
  end

endmodule
