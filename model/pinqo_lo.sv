// Pinqo real-number model

`timescale 1ps / 1fs

module pinqo_lo #(
    // tank
    parameter real L_TANK = 2.0e-9,         // H, the tank inductor
    parameter real C_FIXED = 650e-15,       // F, all that does not tune, band 0
    parameter real C_UNIT = 80e-15,         // F, one bank cell switched in (bit 0; bit 1 is two)
    parameter real C_VARACTOR = 300e-15,    // F, the varactors' C-V step, low to high
    parameter real V_CENTRE = 1.4,          // V, VTUNE at the middle of the step
    parameter real V_WIDTH = 0.4,           // V, the step's width as tanh's scale

    // divider and buffers
    parameter real IQ_ERROR_DEG = 0.0,      // deg, Q lags I by 90 deg plus this
    parameter real SWING = 0.65,            // V, peak differential at each output at 2 GHz
    parameter real SWING_SLOPE = 0.0,       // V/Hz, swing against LO frequency
    parameter real DIVIDER_START = 0.0,     // rad, the divider's initial phase

    parameter real TIME_STEP = 1.0          // ps, the phase update
) (
    input  real  vtune,
    input  logic b1,
    input  logic b0,
    output real  lo_i,                      // V, differential
    output real  lo_q,                      // V, differential
    output real  f_vco                      // Hz, the VCO's frequency now
);

    localparam real PI = 3.14159265358979323846;

    real band_code;
    real c_varactor;
    real c_tank;
    real f_lo;
    real swing;
    real phase_lo;

    // tank capacitance and frequency
    // C = C_0 + (2*B1 + B0)*C_unit + C_v(VTUNE), f = 1/(2*pi*sqrt(L*C)); the varactor's step is
    // tanh-shaped, its capacitance rising with VTUNE, so the frequency falls as VTUNE rises.
    always @* begin
        band_code = 2.0 * b1 + b0;
        c_varactor = C_VARACTOR * (1.0 + $tanh((vtune - V_CENTRE) / V_WIDTH)) / 2.0;
        c_tank = C_FIXED + band_code * C_UNIT + c_varactor;
        f_vco = 1.0 / (2.0 * PI * $sqrt(L_TANK * c_tank));
        f_lo = f_vco / 2.0;
        swing = SWING + SWING_SLOPE * (f_lo - 2.0e9);
    end

    // divider phase
    // The divider's output phase advances at half the VCO's rate, so its phase is half the VCO's,
    // kept inside one LO cycle.
    initial phase_lo = DIVIDER_START;
    always #(TIME_STEP) begin
        phase_lo = phase_lo + 2.0 * PI * f_lo * TIME_STEP * 1.0e-12;
        if (phase_lo >= 2.0 * PI)
            phase_lo = phase_lo - 2.0 * PI;
    end

    // outputs
    // I and Q at the buffers' swing, Q lagging I by 90 deg plus the phase error.
    always @* begin
        lo_i = swing * $cos(phase_lo);
        lo_q = swing * $cos(phase_lo - PI / 2.0 - IQ_ERROR_DEG * PI / 180.0);
    end

endmodule
