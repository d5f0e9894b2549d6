`timescale 1ns / 1ps

// continuous-time comparator with its offset-trim dac
//   out = (vin + offset - step (trim - 32 + half)) > 0, delayed by delay_rise_ns or delay_fall_ns
// where half is 0.5 once cal has fallen, the dac's half-step that centres the residual
module comparator_model (
    input  real        vin,
    input  logic [5:0] trim,
    input  logic       cal,
    input  real        offset_mv,
    input  real        step_mv,
    input  real        delay_rise_ns,
    input  real        delay_fall_ns,
    output logic       out
);

    real     drive_mv, last_mv = 0.0;
    realtime last_time = 0.0;

    initial out = 1'b0;

    assign drive_mv = vin * 1e3 + offset_mv - step_mv * (real'(trim) - 32.0 + (cal ? 0.0 : 0.5));

    // with data running the input moves every sample, so the crossing is placed between the last two
    // samples by linear interpolation; a trim step in calibration switches at once
    always @(drive_mv) begin
        realtime since, delay;
        since = 0.0;
        delay = drive_mv > 0.0 ? delay_rise_ns : delay_fall_ns;
        if ((drive_mv > 0.0) != (last_mv > 0.0)) begin
            if (!cal && drive_mv != last_mv) since = ($realtime - last_time) * drive_mv / (drive_mv - last_mv);
            if (since < 0.0) since = 0.0;
            if (since > delay) since = delay;
            out <= #(delay - since) drive_mv > 0.0;
        end
        last_mv = drive_mv;
        last_time = $realtime;
    end

endmodule
