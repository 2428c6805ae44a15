// the calibration logic and the real-number model joined as in the part, with the pins that a
// bench drives and the 100 MHz cal_clk; included by tb/selquad_cal_tb.sv and tb/selquad_cal_run.sv,
// each of which declares clk, rst_n, sleep and cal_req with its own start and PERIOD_PS
    logic       vcc_ok = 1'b1;
    logic       code_ovr_en = 1'b0;
    logic [4:0] code_ovr = 5'd0;
    logic       cmp, ana_ok, pd, cal_en, half, ready, cal_done;
    logic [4:0] code;
    logic       i, ib, q, qb;

    always #(PERIOD_PS / 2) clk = ~clk;

    selquad_cal dut (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .cal_req(cal_req), .cmp(cmp), .ana_ok(ana_ok),
        .code_ovr_en(code_ovr_en), .code_ovr(code_ovr), .pd(pd), .cal_en(cal_en), .code(code),
        .half(half), .ready(ready), .cal_done(cal_done)
    );

    selquad_model model (
        .pd(pd), .vcc_ok(vcc_ok), .code(code), .half(half), .cal_clk(clk), .cal_en(cal_en),
        .cmp(cmp), .ana_ok(ana_ok), .i(i), .ib(ib), .q(q), .qb(qb)
    );

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction
