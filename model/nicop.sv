// nicop: real-number model of the regulated charge-pump macro
//
// The pump is Dickson's equation with Vin = Vclk = VDD: Vout = VDD (1 + N k) - Vt - N I/(f C),
// that is Voc = VDD (1 + N k) - Vt behind Rout = N/(f C), with k = C/(C + Cp). Below the range
// where that line holds the pump is current-limited, and it delivers at most IMAX. Every rise of
// phase 2 (F4) moves VOUT the step that Rout and the whole output capacitance take in one period of
// FCLK, or IMAX/FCLK of charge if that is less, while the dividers, the load and (with EN low) the
// discharge switch drain VOUT all the time. The ready counter, the RUN flop on the falling clock
// edge and the comparator with its hysteresis and delay follow the transistor circuit, so the pump
// moves only in whole clock pulses.

`timescale 1ns/1ps

// The defaults of K, VT, CSTAGE, IMAX, COUT and RDIVIDER are the model bench's figures at tt (core
// extracted).
module nicop #(
  parameter integer STAGES     = 4,        // pump stages, N
  parameter real    K          = 0.9284,   // C/(C + Cp) of a pump node
  parameter real    VT         = 0.955,    // loss of the pump at the output, V
  parameter real    CSTAGE     = 2.462e-12,// stage capacitance that gives Rout = N/(f C), F
  parameter real    IMAX       = 39.19e-6, // pump current where it is current-limited, A
  parameter real    COUT       = 41.09e-12,// capacitance on VOUT inside the macro, F
  parameter real    CLOAD      = 20.0e-12, // capacitance of the load on VOUT, F
  parameter integer READY      = 16,       // ready count, CK cycles after EN
  parameter real    FCLK       = 20.0e6,   // clock frequency at which CSTAGE and IMAX hold, Hz
  parameter real    RDIVIDER   = 637.7e3,  // both 3:1 dividers in parallel, Ohm
  parameter real    HYSTERESIS = 9.0e-3,   // release below VREF at the divider tap, V
  parameter real    DELAY      = 30.0,     // comparator delay, ns
  parameter real    RDISCHARGE = 7.3e3,    // discharge switch with EN low, Ohm
  parameter real    VDDMIN     = 0.9,      // lowest supply at which the logic runs, V
  parameter real    TSTEP      = 5.0       // time step of the drain between clock edges, ns
) (
  input  real  VDD,     // supply, V
  input  wire  EN, CLK, TCLK, TM,
  input  real  VREF,    // reference, V
  input  real  ILOAD,   // current drawn from VOUT by the load, A
  output real  VOUT,
  output real  ATEST,   // VOUT/3 in test mode, 0 otherwise (high impedance has no real value)
  output logic REG
);

  localparam real CTOTAL = COUT + CLOAD;
  localparam real ROUT = STAGES / (FCLK * CSTAGE);

  // share of (Voc - VOUT) that one pump cycle delivers, and the most it can deliver
  localparam real SHARE = 1.0 - $exp(-1.0 / (FCLK * ROUT * CTOTAL));
  localparam real STEPMAX = IMAX / (FCLK * CTOTAL);

  wire on = EN && (VDD >= VDDMIN);
  wire ck = on && (TM ? TCLK : CLK);

  // ready counter and RUN flop, in reset from the start as the flip-flops are with EN low
  integer count = 0;
  logic ready = 1'b0, run = 1'b0;

  always @(posedge ck or negedge on)
    if (!on) begin
      count <= 0;
      ready <= 1'b0;
    end else if (!ready) begin
      count <= count + 1;
      ready <= (count + 1 >= READY);
    end

  wire cmp;

  always @(negedge ck or negedge on)
    if (!on) run <= 1'b0;
    else     run <= ready && !cmp;

  // phase 2 is high while the gated clock is low; F4 rising pushes node 4's charge into VOUT
  wire phase2 = ready && !(ck && run);

  // VOUT between pump cycles: the dividers, the discharge switch and the load
  realtime updated;

  function automatic real drained(input real start, input real seconds);
    real conductance, target;
    conductance = 1.0 / RDIVIDER + (on ? 0.0 : 1.0 / RDISCHARGE);
    target = -ILOAD / conductance;
    drained = target + (start - target) * $exp(-seconds * conductance / CTOTAL);
    // the load is a gate's leakage, which fades at 0 V
    if (drained < 0.0) drained = 0.0;
  endfunction

  task automatic advance;
    VOUT = drained(VOUT, ($realtime - updated) * 1.0e-9);
    updated = $realtime;
  endtask

  initial begin
    VOUT = 0.0;
    updated = 0.0;
  end

  always #(TSTEP) advance();

  // Voc follows the supply; the output diode passes no current back
  real voc, step;

  always @(posedge phase2) begin
    advance();
    voc = VDD * (1.0 + STAGES * K) - VT;
    step = (voc - VOUT) * SHARE;
    if (step > STEPMAX) step = STEPMAX;
    if (step > 0.0) VOUT = VOUT + step;
  end

  // comparator on VOUT/3, tripping at VREF and releasing HYSTERESIS below it
  // The delay is inertial, so EN falling within DELAY of a trip cancels it, and the output is
  // gated by EN besides: the transistors clear the comparator with its bias, and a decision
  // carried across EN low would give REG at the ready count with VOUT still low.
  wire decision = on && (VOUT / 3.0 >= (cmp ? VREF - HYSTERESIS : VREF));
  wire #(DELAY) delayed = decision;
  assign cmp = on && delayed;

  assign REG = ready && cmp;
  assign ATEST = TM ? VOUT / 3.0 : 0.0;

endmodule
