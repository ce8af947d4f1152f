// Pinqo model testbench: LO frequency, swing and I/Q phase at a list of points

`timescale 1ps / 1fs

module model_tb;

    // parameters fitted by benches/model.tcl in the run folder
    `include "pinqo_lo_params.svh"

    localparam real SETTLE = 2000.0;     // ps after each change of VTUNE or band
    localparam real WINDOW = 10000.0;    // ps judged, 20 LO periods at 2 GHz

    real vtune;
    logic b1;
    logic b0;
    real lo_i;
    real lo_q;
    real f_vco;

    pinqo_lo #(
        .L_TANK(L_TANK),
        .C_FIXED(C_FIXED),
        .C_UNIT(C_UNIT),
        .C_VARACTOR(C_VARACTOR),
        .V_CENTRE(V_CENTRE),
        .V_WIDTH(V_WIDTH),
        .IQ_ERROR_DEG(IQ_ERROR_DEG),
        .SWING(SWING),
        .SWING_SLOPE(SWING_SLOPE)
    ) dut (
        .vtune(vtune),
        .b1(b1),
        .b0(b0),
        .lo_i(lo_i),
        .lo_q(lo_q),
        .f_vco(f_vco)
    );

    // crossings and peaks inside the window
    logic measuring = 0;
    integer i_count;
    integer q_count;
    real i_first;
    real i_last;
    real q_last;
    real lag_sum;
    integer lag_count;
    real peak;
    real i_before;
    real q_before;
    real t_before;

    always @(lo_i or lo_q) begin
        if (measuring) begin
            // I rising: a new period begins
            if (i_before < 0.0 && lo_i >= 0.0) begin
                i_last = t_before - i_before * ($realtime - t_before) / (lo_i - i_before);
                if (i_count == 0)
                    i_first = i_last;
                i_count = i_count + 1;
            end

            // Q rising: its lag behind the last I crossing
            if (q_before < 0.0 && lo_q >= 0.0) begin
                q_last = t_before - q_before * ($realtime - t_before) / (lo_q - q_before);
                q_count = q_count + 1;
                if (i_count > 0) begin
                    lag_sum = lag_sum + (q_last - i_last);
                    lag_count = lag_count + 1;
                end
            end
            if (lo_i > peak)
                peak = lo_i;
        end
        i_before = lo_i;
        q_before = lo_q;
        t_before = $realtime;
    end

    // points from the file, one "index band vtune" a line
    integer points_file;
    integer fields;
    integer index;
    integer band;
    real point_vtune;
    real f_lo;
    real period;
    real iq_error;
    string points_name;

    initial begin
        if (!$value$plusargs("points=%s", points_name)) begin
            $display("model_tb: error: no +points=FILE");
            $finish;
        end
        points_file = $fopen(points_name, "r");
        if (points_file == 0) begin
            $display("model_tb: error: cannot read %s", points_name);
            $finish;
        end

        vtune = 0.2;
        b1 = 0;
        b0 = 0;
        while (!$feof(points_file)) begin
            fields = $fscanf(points_file, "%d %d %f\n", index, band, point_vtune);
            if (fields == 3) begin
                // apply the point and let it settle
                vtune = point_vtune;
                b1 = band / 2;
                b0 = band % 2;
                #(SETTLE);

                // count over the window
                i_count = 0;
                q_count = 0;
                lag_sum = 0.0;
                lag_count = 0;
                peak = -1.0;
                measuring = 1;
                #(WINDOW);
                measuring = 0;

                f_lo = -1.0;
                iq_error = 999.0;
                if (i_count >= 3) begin
                    period = (i_last - i_first) / (i_count - 1);
                    f_lo = 1.0e12 / period;
                    if (lag_count > 0)
                        iq_error = 360.0 * (lag_sum / lag_count) / period - 90.0;
                end
                $display("model check %0d band %0d vtune %.4f flo %.6e swing %.6f iq_error_deg %.4f crossings %0d",
                         index, band, point_vtune, f_lo, peak, iq_error, i_count);
            end else if (fields != -1) begin
                $display("model_tb: error: unreadable line in %s", points_name);
                $finish;
            end
        end
        $display("model_tb: done");
        $finish;
    end

endmodule
