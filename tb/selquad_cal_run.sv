`timescale 1ps / 1fs

module selquad_cal_run;

    localparam real PERIOD_PS = 10000.0;
    localparam int LIMIT_CYCLES = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sleep = 1'b1;
    logic       cal_req = 1'b0;
    `include "selquad_pair.svh"

    int taken;
    int best;

    initial begin
        // the model's quadrature error at every code, half off
        for (int c = 0; c < 32; c++)
            $display("code %0d: phase_err_deg %.5f", c, model.phase_error(5'(c), 1'b0));

        // reset asleep, then a wake with no valid code held: the search follows the wake
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        sleep = 1'b0;
        taken = 0;
        while (!cal_done && taken < LIMIT_CYCLES) begin
            @(posedge clk);
            #1;
            taken++;
        end
        if (!cal_done) $display("cal_done not seen within %0d cycles of the wake", LIMIT_CYCLES);

        best = 0;
        for (int c = 1; c < 32; c++)
            if (magnitude(model.phase_error(5'(c), 1'b0)) < magnitude(model.phase_error(5'(best), 1'b0)))
                best = c;
        $display("code found %0d, least error at code %0d (%.4f deg)", code, best,
                 model.phase_error(5'(best), 1'b0));
        $display("code = %0d", code);
        $display("cycles = %0d", taken);
        $display("qerr_deg = %.4f", magnitude(model.phase_err));
        $finish;
    end

endmodule
