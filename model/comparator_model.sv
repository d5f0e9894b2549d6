`timescale 1ns / 1ps

// continuous-time comparator with its offset-trim dac and input noise
//   out = (vin + offset + noise - step (trim - 32 + half)) > 0, delayed by delay_rise_ns or delay_fall_ns
// where half is 0.5 once cal has fallen, the dac's half-step that centres the residual
module comparator_model (
    input  real        vin,
    input  logic [5:0] trim,
    input  logic       cal,
    input  real        offset_mv,
    input  real        step_mv,
    input  real        delay_rise_ns,
    input  real        delay_fall_ns,
    input  logic       redraw,
    input  real        noise_rms_mv,
    input  int         seed,
    output logic       out
);

    real     drive_mv, noise_mv = 0.0, last_mv = 0.0;
    realtime last_time = 0.0;
    int      state;

    initial out = 1'b0;

    // the noise from .noise lies mostly above 10 MHz, so a sample held for one clock period and drawn afresh
    // at its falling edge gives the logic, which samples on the rising edge, independent decisions
    always @(seed) state = seed;

    always @(negedge redraw)
        noise_mv = noise_rms_mv > 0.0 ? noise_rms_mv * real'($dist_normal(state, 0, 1000000)) / 1.0e6 : 0.0;

    assign drive_mv = vin * 1e3 + offset_mv + noise_mv - step_mv * (real'(trim) - 32.0 + (cal ? 0.0 : 0.5));

    // with data running the input moves every sample, so the crossing is placed between the last two
    // samples by linear interpolation; a trim step or a noise sample switches at once
    always @(drive_mv) begin
        realtime since, delay;
        since = 0.0;
        delay = drive_mv > 0.0 ? delay_rise_ns : delay_fall_ns;
        if ((drive_mv > 0.0) != (last_mv > 0.0)) begin
            if (!cal && drive_mv != last_mv && $realtime != last_time)
                since = ($realtime - last_time) * drive_mv / (drive_mv - last_mv);
            if (since < 0.0) since = 0.0;
            if (since > delay) since = delay;
            out <= #(delay - since) drive_mv > 0.0;
        end
        last_mv = drive_mv;
        last_time = $realtime;
    end

endmodule
