// ==============================================================================
// scopebuffer.v   Behavioural model of the macro for logic simulation
// ==============================================================================

`timescale 1ns/1ps

module scopebuffer #(
    // wake timing, latest nominal of the five corners, us
    parameter real SOFT_CLOSE_US   = 4.02,
    parameter real SWITCH_CLOSE_US = 7.56,
    parameter real WAKE_US         = 7.71,

    // pin values, V
    // A real port has no z, so an open pin reads HIGH_Z, far outside the rails.
    // NaN is avoided because every comparison with it is false.
    parameter real UNSETTLED_V     = 0.010,
    parameter real HIGH_Z          = -1.0e9
) (
    // in, ibias and pad are SystemVerilog real ports (iverilog -g2012), because
    // wreal is Verilog-AMS and most logic simulators reject it.
`ifdef USE_POWER_PINS
    inout  wire  vdd,
    inout  wire  vss,
`endif
    input  real  in,
    input  real  ibias,
    output real  pad,
    input  logic en,
    input  logic byp
);

    // supplies
`ifdef USE_POWER_PINS
    wire powered = (vdd === 1'b1) && (vss === 1'b0);
`else
    wire powered = 1'b1;
`endif

    // wake timer
    // ibias is not modelled, so the delays are those of 10 uA at ibias. Each
    // delay is inertial with a zero fall, so every switch opens as en falls and
    // an en pulse shorter than a delay closes nothing, as the ramps restart
    // from vss at every wake.
    wire awake = powered && (en === 1'b1);
    wire soft_delayed, output_delayed, wake_delayed;

    assign #(SOFT_CLOSE_US * 1.0e3, 0)   soft_delayed   = awake;
    assign #(SWITCH_CLOSE_US * 1.0e3, 0) output_delayed = awake;
    assign #(WAKE_US * 1.0e3, 0)         wake_delayed   = awake;

    // switches
    // A delayed net stays x for its whole delay when en is high from time
    // zero, so only a 1 counts as closed.
    wire soft_closed   = (soft_delayed === 1'b1);
    wire output_closed = (output_delayed === 1'b1);
    wire bypass_closed = powered && (byp === 1'b1) && !output_closed;
    wire settled       = output_closed && (wake_delayed === 1'b1);

    // pin
    // Through the core the pin sits UNSETTLED_V from in until the wake, the
    // widest gap across the soft switch in the datasheet (section 5, start-up),
    // so logic that samples it early sees the error. After the wake the pin
    // takes in at once, without the 0.59 us that a step needs to settle.
    assign pad = (bypass_closed || settled)     ? in
               : (soft_closed || output_closed) ? in + UNSETTLED_V
               :                                  HIGH_Z;

endmodule
