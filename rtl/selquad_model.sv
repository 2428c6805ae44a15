`timescale 1ps / 1fs

module selquad_model #(
    parameter real PHI_U = 0.0,
    parameter real K1 = 0.08,
    parameter real K2 = 0.0,
    parameter real K3 = 0.0,
    parameter real I_BIT0 = 3.9,
    parameter real I_BIT1 = 7.8,
    parameter real I_BIT2 = 15.6,
    parameter real I_BIT3 = 31.2,
    parameter real I_BIT4 = 62.4,
    parameter real I_HALF = 1.95,
    parameter real I_FIXED = 1.95,
    parameter real GAIN_A = 9.0,
    parameter real GAIN_B = 9.0,
    parameter real SKEW_A = 0.0,
    parameter real SKEW_B = 0.0,
    parameter real VOS_A = 0.0,
    parameter real VOS_B = 0.0,
    parameter real VOS_CMP = 0.0,
    parameter real TAU_NS = 12.0,
    parameter real T_DET_NS = 17.0,
    parameter real T_ANA_OK_NS = 5.0,
    parameter real T_DECIDE_NS = 1.5,
    parameter real T_WAKE_NS = 8.3,
    parameter real F_OUT_GHZ = 8.0
) (
    input  logic       pd,
    input  logic       vcc_ok,
    input  logic [4:0] code,
    input  logic       half,
    input  logic       cal_clk,
    input  logic       cal_en,
    output logic       cmp,
    output logic       ana_ok,
    output logic       i,
    output logic       ib,
    output logic       q,
    output logic       qb
);

    // units: uA, deg, mV, ns
    real phi_u, k1, k2, k3;
    real i_bit [0:4];
    real i_half, i_fixed;
    real gain_a, gain_b, skew_a, skew_b, vos_a, vos_b, vos_cmp;
    real tau_ns, t_det_ns, t_ana_ok_ns, t_decide_ns, t_wake_ns, f_out_ghz;

    real phase_err;
    real v;
    real v_target;
    real t_last_ns;
    real t_release_ns;
    logic detector_on;
    logic running;

    // parameters: module defaults, then a "name value" file given by +model=FILE
    task automatic set_parameter(input reg [8*32-1:0] name, input real value);
        case (name)
            "phi_u":       phi_u = value;
            "k1":          k1 = value;
            "k2":          k2 = value;
            "k3":          k3 = value;
            "i_bit0":      i_bit[0] = value;
            "i_bit1":      i_bit[1] = value;
            "i_bit2":      i_bit[2] = value;
            "i_bit3":      i_bit[3] = value;
            "i_bit4":      i_bit[4] = value;
            "i_half":      i_half = value;
            "i_fixed":     i_fixed = value;
            "gain_a":      gain_a = value;
            "gain_b":      gain_b = value;
            "skew_a":      skew_a = value;
            "skew_b":      skew_b = value;
            "vos_a":       vos_a = value;
            "vos_b":       vos_b = value;
            "vos_cmp":     vos_cmp = value;
            "tau_ns":      tau_ns = value;
            "t_det_ns":    t_det_ns = value;
            "t_ana_ok_ns": t_ana_ok_ns = value;
            "t_decide_ns": t_decide_ns = value;
            "t_wake_ns":   t_wake_ns = value;
            "f_out_ghz":   f_out_ghz = value;
            default: begin
                $display("selquad_model: unknown parameter %0s", name);
                $fatal(1);
            end
        endcase
    endtask

    task automatic load_parameters(input reg [8*256-1:0] path);
        integer fd, count;
        reg [8*256-1:0] line;
        reg [8*32-1:0] name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("selquad_model: cannot open %0s", path);
            $fatal(1);
        end
        while (!$feof(fd)) begin
            line = 0;
            if ($fgets(line, fd) == 0) break;
            name = 0;
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0) begin
            end else if (count != 2) begin
                $display("selquad_model: unreadable line in %0s: %0s", path, line);
                $fatal(1);
            end else begin
                set_parameter(name, value);
            end
        end
        $fclose(fd);
    endtask

    initial begin
        reg [8*256-1:0] path;
        v = 0.0;
        v_target = 0.0;
        t_last_ns = 0.0;
        t_release_ns = 0.0;
        detector_on = 1'b0;
        running = 1'b0;
        ana_ok = 1'b0;
        cmp = 1'b0;
        i = 1'b0;
        q = 1'b0;

        phi_u = PHI_U;
        k1 = K1;
        k2 = K2;
        k3 = K3;
        i_bit[0] = I_BIT0;
        i_bit[1] = I_BIT1;
        i_bit[2] = I_BIT2;
        i_bit[3] = I_BIT3;
        i_bit[4] = I_BIT4;
        i_half = I_HALF;
        i_fixed = I_FIXED;
        gain_a = GAIN_A;
        gain_b = GAIN_B;
        skew_a = SKEW_A;
        skew_b = SKEW_B;
        vos_a = VOS_A;
        vos_b = VOS_B;
        vos_cmp = VOS_CMP;
        tau_ns = TAU_NS;
        t_det_ns = T_DET_NS;
        t_ana_ok_ns = T_ANA_OK_NS;
        t_decide_ns = T_DECIDE_NS;
        t_wake_ns = T_WAKE_NS;
        f_out_ghz = F_OUT_GHZ;
        if ($value$plusargs("model=%s", path)) load_parameters(path);
        refresh();
    end

    function automatic real now_ns();
        now_ns = $realtime / 1000.0;
    endfunction

    // trim DAC: I_master - I_slave
    // each bit's elements go to the master when set, else to the slave; the fixed element sits on
    // the slave and the half cell moves from master to slave while half is 1
    function automatic real delta_i(input logic [4:0] c, input logic h);
        real d;
        d = -i_fixed + (h ? -i_half : i_half);
        for (int k = 0; k < 5; k++) d = d + (c[k] ? i_bit[k] : -i_bit[k]);
        return d;
    endfunction

    // divider: quadrature error against the skew, odd bend in k3
    function automatic real phase_error(input logic [4:0] c, input logic h);
        real d;
        d = delta_i(c, h);
        return phi_u + k1 * d + k2 * d * d + k3 * d * d * d;
    endfunction

    // detector: two Gilbert cells with their ports swapped, summed
    function automatic real detector_target(input real err);
        real v_a, v_b;
        v_a = gain_a * (err + skew_a) + vos_a;
        v_b = gain_b * (err - skew_b) + vos_b;
        return v_a + v_b;
    endfunction

    // filter: dv/dt = (target - v) / tau, stepped exactly between events
    task automatic advance();
        real t;
        t = now_ns();
        if (detector_on) v = v_target + (v - v_target) * $exp(-(t - t_last_ns) / tau_ns);
        else v = 0.0;
        t_last_ns = t;
    endtask

    // a testbench that changes a parameter calls refresh()
    task automatic refresh();
        advance();
        phase_err = phase_error(code, half);
        v_target = detector_target(phase_err);
    endtask

    always @(code or half) refresh();

    // bias and sequencer: ana_ok follows pd and VCC
    always @(pd or vcc_ok) begin
        if (pd || !vcc_ok) begin
            advance();
            ana_ok = 1'b0;
            detector_on = 1'b0;
            running = 1'b0;
        end
    end

    always @(negedge pd or posedge vcc_ok) begin
        if (!pd && vcc_ok) begin
            t_release_ns = now_ns();
            fork
                begin
                    #(t_ana_ok_ns * 1000.0);
                    if (!pd && vcc_ok && now_ns() - t_release_ns >= t_ana_ok_ns - 1e-6) ana_ok = 1'b1;
                end
                begin
                    #(t_wake_ns * 1000.0);
                    if (!pd && vcc_ok && now_ns() - t_release_ns >= t_wake_ns - 1e-6) running = 1'b1;
                end
                begin
                    // the comparator inputs rest near 0 V until the filter's followers come up
                    #(t_det_ns * 1000.0);
                    if (!pd && vcc_ok && now_ns() - t_release_ns >= t_det_ns - 1e-6) begin
                        advance();
                        detector_on = 1'b1;
                    end
                end
            join_none
        end
    end

    // comparator: strobed while cal_clk and cal_en are both high
    wire strobe = cal_clk & cal_en;
    always @(posedge strobe) begin
        logic decision;
        advance();
        decision = (v + vos_cmp > 0.0);
        cmp <= #(t_decide_ns * 1000.0) decision;
    end

    // divider outputs: I leads Q by 90 deg plus the quadrature error
    always begin
        if (running) begin
            #(500.0 / f_out_ghz);
            if (running) i = ~i;
        end else begin
            i = 1'b0;
            @(posedge running);
        end
    end

    always @(i) q <= #((90.0 + phase_err) / 360.0 * 1000.0 / f_out_ghz) i;
    assign ib = ~i;
    assign qb = ~q;

endmodule
