`timescale 1ps / 1fs

module selquad_cal_tb;

    localparam real PERIOD_PS = 10000.0;
    localparam int MAX_CYCLES = 64;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sleep = 1'b0;
    logic       cal_req = 1'b0;
    `include "selquad_pair.svh"

    // results
    int failures = 0;
    int checks = 0;

    task automatic check(input string name, input bit ok, input string detail = "");
        checks++;
        if (!ok) failures++;
        $display("%-44s %s  %s", name, ok ? "PASS" : "FAIL", detail);
    endtask

    // monitors
    int strobes = 0;
    int strobes_outside = 0;
    int runt_edges = 0;
    int gated_edges = 0;
    int ready_without_ana = 0;
    int ready_late_count = 0;
    real last_strobe_ns = 0.0;
    real first_strobe_ns = -1.0;

    real last_code_change = 0.0;
    real least_settling_ns = 1.0e9;

    always @(code or half) last_code_change = $realtime;

    wire strobe = clk & cal_en;

    always @(posedge strobe) begin
        if (($realtime - last_code_change) / 1000.0 < least_settling_ns)
            least_settling_ns = ($realtime - last_code_change) / 1000.0;
        strobes++;
        last_strobe_ns = $realtime / 1000.0;
        if (first_strobe_ns < 0.0) first_strobe_ns = last_strobe_ns;
        if (pd || ready || !half) strobes_outside++;
    end

    // cal_en may move only while the clock is low, or the strobe gate passes a runt
    always @(cal_en) if (clk && $realtime > 0) runt_edges++;

    always @(posedge dut.gclk) gated_edges++;

    // ready may trail a drop of ana_ok by the synchroniser, never by more
    always @(posedge clk) begin
        if (ready && !ana_ok) ready_late_count++;
        else ready_late_count = 0;
        if (ready_late_count > 3) ready_without_ana++;
    end

    int ready_rises = 0;
    always @(posedge ready) ready_rises++;

    int taken_list[4] = '{4, 19, 37, 52};

    // helpers
    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #(PERIOD_PS / 4);
    endtask

    // waits up to limit cycles for ready (done = 0) or cal_done (done = 1)
    task automatic wait_for(input bit done, input int limit, output int taken);
        taken = 0;
        while (!(done ? cal_done : ready) && taken < limit) begin
            @(posedge clk);
            taken++;
        end
        #(PERIOD_PS / 4);
    endtask

    task automatic wait_ready(input int limit, output int taken);
        wait_for(1'b0, limit, taken);
    endtask

    task automatic wait_done(input int limit, output int taken);
        wait_for(1'b1, limit, taken);
    endtask

    // cal_req raised for three cycles, then k cycles from its rise, a quarter period past the edge
    task automatic request_then_cycles(input int k);
        @(negedge clk);
        cal_req = 1'b1;
        for (int c = 0; c < k; c++) begin
            @(posedge clk);
            if (c == 2) cal_req = 1'b0;
        end
        #(PERIOD_PS / 4);
    endtask

    task automatic pulse_request();
        @(negedge clk);
        cal_req = 1'b1;
        cycles(3);
        @(negedge clk);
        cal_req = 1'b0;
    endtask

    task automatic power_on_reset();
        @(negedge clk);
        rst_n = 1'b0;
        cycles(3);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // the comparator's view of a code, in mV: the sign that the search reads at half off
    function automatic real seen_mv(input int c);
        return model.detector_target(model.phase_error(5'(c), 1'b0)) + model.vos_cmp;
    endfunction

    function automatic int nearest_code();
        int best;
        best = 0;
        for (int c = 1; c < 32; c++) if (magnitude(seen_mv(c)) < magnitude(seen_mv(best))) best = c;
        return best;
    endfunction

    // place the comparator's zero at a fractional code t, through phi_u
    task automatic set_target(input real t);
        real d, bend, offset_deg;
        d = 2.0 * model.i_bit[0] * (t - 15.5);
        bend = model.k1 * d + model.k2 * d * d + model.k3 * d * d * d;
        offset_deg = (model.gain_a * model.skew_a - model.gain_b * model.skew_b + model.vos_a
                      + model.vos_b + model.vos_cmp) / (model.gain_a + model.gain_b);
        model.phi_u = -bend - offset_deg;
        model.refresh();
    endtask

    function automatic int clamp_round(input real t);
        int r;
        r = $rtoi(t + 0.5 + 64.0) - 64;
        return r < 0 ? 0 : (r > 31 ? 31 : r);
    endfunction

    // one search from a request while awake; cycles counted from the request to cal_done
    task automatic request_search(output int taken, output int seen_strobes);
        int strobes_at_start;
        strobes_at_start = strobes;
        @(negedge clk);
        cal_req = 1'b1;
        taken = 0;
        // cal_done falls at the search's start and rises at its end
        while (taken < 2 * MAX_CYCLES && !(taken > 3 && cal_done && !dut.pending)) begin
            @(posedge clk);
            #1;
            taken++;
            if (taken == 3) cal_req = 1'b0;
        end
        cal_req = 1'b0;
        #(PERIOD_PS / 4);
        seen_strobes = strobes - strobes_at_start;
    endtask

    task automatic calibrate_to(input real t, output bit ok);
        int taken, seen;
        set_target(t);
        request_search(taken, seen);
        ok = (code == 5'(nearest_code())) && ready && cal_done;
    endtask

    // tests
    int taken, seen, worst_cycles, expected;
    bit ok;
    real t_pd_fall, t_ana_rise, t_ready_rise;
    int gate_before, strobes_before;
    logic [4:0] code_a, code_b;

    initial begin
        real t, measured, q_err;
        string name;
        rst_n = 1'b0;
        #1;

        // power-on reset with the analog part ready
        vcc_ok = 1'b1;
        sleep = 1'b0;
        set_target(20.3);
        power_on_reset();
        strobes_before = strobes;
        wait_ready(200, taken);
        check("reset search converges", ready && cal_done && code == 5'(nearest_code()),
              $sformatf("code %0d, nearest %0d, %0d cycles", code, nearest_code(), taken));
        check("reset search strobes five times", strobes - strobes_before == 5,
              $sformatf("%0d strobes", strobes - strobes_before));
        check("half off after the search", half == 1'b0 && cal_en == 1'b0);

        // convergence and nearest-code rounding across the range, zero crossings of both signs
        worst_cycles = 0;
        for (int n = -2; n <= 32; n++) begin
            for (int f = 0; f < 2; f++) begin
                t = n + (f == 0 ? 0.3 : 0.7);
                if (t < -1.0 || t > 32.0) continue;
                set_target(t);
                expected = nearest_code();
                request_search(taken, seen);
                if (taken > worst_cycles) worst_cycles = taken;
                name = $sformatf("nearest code, target %5.2f", t);
                check(name, code == 5'(expected) && expected == clamp_round(t) && seen == 5 && ready,
                      $sformatf("phi_u %+7.3f deg, code %0d, expected %0d, %0d strobes, %0d cycles",
                                model.phi_u, code, expected, seen, taken));
            end
        end
        check("search within 64 cycles of cal_req", worst_cycles <= MAX_CYCLES,
              $sformatf("worst %0d cycles", worst_cycles));

        // the divider's outputs at the trimmed code
        set_target(9.4);
        calibrate_to(9.4, ok);
        cycles(4);
        @(posedge i);
        t = $realtime;
        @(posedge q);
        measured = ($realtime - t) / (1000.0 / model.f_out_ghz) * 360.0 - 90.0;
        q_err = model.phase_error(code, 1'b0);
        check("outputs carry the trimmed quadrature error", ok && magnitude(measured - q_err) < 0.01
              && magnitude(q_err) < 0.4, $sformatf("I to Q %.3f deg off 90, model %.3f deg", measured, q_err));

        // sleep at every cycle of a search that moves code A to code B
        set_target(6.3);
        calibrate_to(6.3, ok);
        code_a = code;
        set_target(25.7);
        code_b = 5'(nearest_code());
        for (int k = 0; k <= 58; k++) begin
            bit done_before, entry_ok, wake_ok;
            int aborted_strobes, rises_before;
            if (code != code_a) begin
                set_target(6.3);
                calibrate_to(6.3, ok);
            end
            set_target(25.7);
            rises_before = ready_rises;
            request_then_cycles(k);
            sleep = 1'b1;
            cycles(3);
            cal_req = 1'b0;
            done_before = ready_rises != rises_before;
            cycles(4);
            entry_ok = pd && !half && !cal_en && !ready && cal_done
                       && (done_before ? code == code_b : code == code_a);
            gate_before = gated_edges;
            strobes_before = strobes;
            cycles(20);
            entry_ok = entry_ok && gated_edges == gate_before && strobes == strobes_before;
            @(negedge clk);
            sleep = 1'b0;
            wait_ready(120, taken);
            aborted_strobes = strobes - strobes_before;
            wake_ok = ready && code == code_b && aborted_strobes == (done_before ? 0 : 5);
            name = $sformatf("sleep at search cycle %0d", k);
            check(name, entry_ok && wake_ok,
                  $sformatf("%s, asleep on code %0d, woke to code %0d after %0d strobes",
                            done_before ? "done first" : "aborted", code_a, code, aborted_strobes));
        end

        // sleep in the first search after reset, with no valid code
        for (int k = 4; k <= 44; k += 10) begin
            set_target(27.3);
            power_on_reset();
            // asleep two cycles, awake after three, ana_ok synchronised two later: start near 8
            for (int c = 0; c < k + 8; c++) @(posedge clk);
            #(PERIOD_PS / 4);
            sleep = 1'b1;
            cycles(8);
            entry_ok_reset(k);
            @(negedge clk);
            sleep = 1'b0;
            wait_ready(120, taken);
            check($sformatf("wake after reset search cut at cycle %0d", k),
                  ready && code == 5'(nearest_code()), $sformatf("code %0d", code));
        end

        // a restart with a valid code skips the search, and ready waits for the wake
        set_target(12.7);
        calibrate_to(12.7, ok);
        @(negedge clk);
        sleep = 1'b1;
        cycles(8);
        gate_before = gated_edges;
        cycles(50);
        check("clock gated while asleep", gated_edges == gate_before,
              $sformatf("%0d gated edges in 50 cycles", gated_edges - gate_before));
        strobes_before = strobes;
        @(negedge clk);
        sleep = 1'b0;
        @(negedge pd);
        t_pd_fall = $realtime / 1000.0;
        @(posedge ana_ok);
        t_ana_rise = $realtime / 1000.0;
        @(posedge ready);
        t_ready_rise = $realtime / 1000.0;
        cycles(2);
        check("restart skips the search", strobes == strobes_before && code == 5'(nearest_code()),
              $sformatf("%0d strobes, code %0d", strobes - strobes_before, code));
        check("ready 20 ns or more after pd falls", t_ready_rise - t_pd_fall >= 20.0,
              $sformatf("%.2f ns", t_ready_rise - t_pd_fall));
        check("ready after ana_ok and its synchroniser", t_ready_rise - t_ana_rise >= 10.0,
              $sformatf("%.2f ns after ana_ok", t_ready_rise - t_ana_rise));
        check("ready after the detector settles", t_ready_rise - t_pd_fall >= model.t_det_ns,
              $sformatf("detector %.1f ns", model.t_det_ns));
        check("ready within 50 ns of pd falling", t_ready_rise - t_pd_fall <= 50.0);

        // a wake with VCC absent: no ready and no search until ana_ok
        @(negedge clk);
        sleep = 1'b1;
        cycles(8);
        vcc_ok = 1'b0;
        strobes_before = strobes;
        @(negedge clk);
        sleep = 1'b0;
        cycles(100);
        check("no ready while VCC is absent", !ready && !pd && strobes == strobes_before,
              $sformatf("ready %b pd %b, %0d strobes", ready, pd, strobes - strobes_before));
        vcc_ok = 1'b1;
        @(posedge ana_ok);
        t_ana_rise = $realtime / 1000.0;
        @(posedge ready);
        t_ready_rise = $realtime / 1000.0;
        cycles(2);
        check("ready once VCC arrives", t_ready_rise - t_ana_rise >= 10.0
              && t_ready_rise - t_ana_rise <= 40.0 && strobes == strobes_before,
              $sformatf("%.2f ns after ana_ok", t_ready_rise - t_ana_rise));

        // cal_req while asleep waits for the wake
        set_target(12.7);
        calibrate_to(12.7, ok);
        code_a = code;
        @(negedge clk);
        sleep = 1'b1;
        cycles(8);
        set_target(3.3);
        code_b = 5'(nearest_code());
        gate_before = gated_edges;
        strobes_before = strobes;
        pulse_request();
        cycles(60);
        check("cal_req asleep: no search", pd && code == code_a && strobes == strobes_before
              && cal_done, $sformatf("code %0d, %0d strobes", code, strobes - strobes_before));
        check("cal_req asleep: one gated edge records it", gated_edges - gate_before == 1,
              $sformatf("%0d gated edges", gated_edges - gate_before));
        @(negedge clk);
        sleep = 1'b0;
        wait_ready(120, taken);
        check("cal_req asleep: searched on the wake", ready && code == code_b
              && strobes - strobes_before == 5, $sformatf("code %0d, %0d strobes", code,
              strobes - strobes_before));

        // reset in the middle of a search
        foreach (taken_list[j]) begin
            int k;
            bit in_reset_ok;
            k = taken_list[j];
            set_target(17.7);
            calibrate_to(17.7, ok);
            set_target(8.3);
            request_then_cycles(k);
            cal_req = 1'b0;
            rst_n = 1'b0;
            cycles(3);
            in_reset_ok = pd && code == 5'd16 && !cal_done && !half && !cal_en && !ready;
            @(negedge clk);
            rst_n = 1'b1;
            strobes_before = strobes;
            wait_ready(200, taken);
            check($sformatf("reset at search cycle %0d", k), in_reset_ok && ready
                  && code == 5'(nearest_code()) && strobes - strobes_before == 5,
                  $sformatf("code %0d, %0d strobes after reset", code, strobes - strobes_before));
        end

        // ana_ok late after reset: the search waits for it
        set_target(22.3);
        vcc_ok = 1'b0;
        first_strobe_ns = -1.0;
        power_on_reset();
        strobes_before = strobes;
        cycles(150);
        check("ana_ok late: no search without it", !ready && !pd && code == 5'd16
              && strobes == strobes_before && !cal_done);
        vcc_ok = 1'b1;
        @(posedge ana_ok);
        t_ana_rise = $realtime / 1000.0;
        first_strobe_ns = -1.0;
        wait_ready(200, taken);
        check("ana_ok late: search after it", ready && code == 5'(nearest_code())
              && strobes - strobes_before == 5 && first_strobe_ns - t_ana_rise >= 90.0,
              $sformatf("code %0d, first strobe %.1f ns after ana_ok", code,
                        first_strobe_ns - t_ana_rise));

        // a drop of ana_ok while awake clears the valid code
        @(negedge clk);
        vcc_ok = 1'b0;
        cycles(5);
        check("ana_ok drop clears valid", !cal_done && !ready);
        set_target(4.7);
        strobes_before = strobes;
        @(negedge clk);
        vcc_ok = 1'b1;
        wait_ready(200, taken);
        check("ana_ok back: searched again", ready && code == 5'(nearest_code())
              && strobes - strobes_before == 5, $sformatf("code %0d", code));

        // ana_ok dropping in the middle of a search
        set_target(28.3);
        code_a = code;
        @(negedge clk);
        cal_req = 1'b1;
        cycles(3);
        cal_req = 1'b0;
        cycles(22);
        vcc_ok = 1'b0;
        cycles(5);
        check("ana_ok drop mid-search: aborted", !cal_done && !ready && !half && !cal_en
              && code == code_a, $sformatf("code %0d", code));
        strobes_before = strobes;
        @(negedge clk);
        vcc_ok = 1'b1;
        wait_ready(200, taken);
        check("ana_ok drop mid-search: searched again", ready && code == 5'(nearest_code())
              && strobes - strobes_before == 5, $sformatf("code %0d", code));

        // code override on pins
        code_a = code;
        @(negedge clk);
        code_ovr = 5'd5;
        code_ovr_en = 1'b1;
        #1000;
        check("override: code on pins", code == 5'd5 && ready
              && magnitude(model.phase_err - model.phase_error(5'd5, 1'b0)) < 1e-9);
        strobes_before = strobes;
        pulse_request();
        cycles(80);
        check("override: no search", strobes == strobes_before && code == 5'd5 && ready);
        @(negedge clk);
        sleep = 1'b1;
        cycles(8);
        @(negedge clk);
        sleep = 1'b0;
        wait_ready(20, taken);
        check("override: wake without a search", ready && code == 5'd5
              && strobes == strobes_before);
        @(negedge clk);
        code_ovr_en = 1'b0;
        cycles(2);
        wait_ready(120, taken);
        check("override off: the held code, then the owed search", code == 5'(nearest_code())
              && strobes - strobes_before == 5 && cal_done);

        // whole-run monitors
        check("strobes only at compares", strobes_outside == 0,
              $sformatf("%0d strobes outside a search", strobes_outside));
        check("filter wait of 9 cycles before every strobe", least_settling_ns >= 89.9,
              $sformatf("least %.1f ns from a code change to a strobe", least_settling_ns));
        check("cal_en moves only while the clock is low", runt_edges == 0,
              $sformatf("%0d edges", runt_edges));
        check("ready never stays up without ana_ok", ready_without_ana == 0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    task automatic entry_ok_reset(input int k);
        check($sformatf("sleep in reset search at cycle %0d", k),
              pd && !half && !cal_en && !ready && !cal_done && code == 5'd16,
              $sformatf("code %0d", code));
    endtask

endmodule
