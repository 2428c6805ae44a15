`timescale 1ns / 1ps

module selquad_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sleep = 1'b1;
    logic       cal_req = 1'b0;
    logic       cmp = 1'b0;
    logic       ana_ok = 1'b0;
    logic       code_ovr_en = 1'b0;
    logic [4:0] code_ovr = 5'd0;
    wire        pd, cal_en, half, ready, cal_done;
    wire  [4:0] code;

    always #5 clk = ~clk;

    selquad_cal dut (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .cal_req(cal_req), .cmp(cmp), .ana_ok(ana_ok),
        .code_ovr_en(code_ovr_en), .code_ovr(code_ovr), .pd(pd), .cal_en(cal_en), .code(code),
        .half(half), .ready(ready), .cal_done(cal_done)
    );

    wire [9:0] outputs = {pd, cal_en, half, ready, cal_done, code};
    logic [9:0] unknown = '0;
    int samples = 0;
    int wrong = 0;

    // every output bit is sampled on each falling edge from the first one in reset
    always @(negedge clk) begin
        samples++;
        for (int k = 0; k < 10; k++) if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
    end

    // the comparator answers each strobe with an arbitrary, known level
    int seed = 7;
    always @(posedge clk) if (cal_en) cmp <= #2 $random(seed);

    initial begin
        int count;
        rst_n = 1'b0;

        // in reset, asleep
        repeat (4) @(posedge clk);
        check_values("reset asleep", pd === 1'b1 && code === 5'd16 && cal_done === 1'b0
                     && ready === 1'b0 && cal_en === 1'b0 && half === 1'b0);

        // in reset, awake
        sleep = 1'b0;
        ana_ok = 1'b1;
        repeat (4) @(posedge clk);
        check_values("reset awake", pd === 1'b1 && code === 5'd16 && cal_done === 1'b0);

        // released: wake and search on an arbitrary comparator
        #3 rst_n = 1'b1;
        repeat (80) @(posedge clk);
        check_values("search after reset", cal_done === 1'b1 && ready === 1'b1 && pd === 1'b0);

        // asleep again, then a reset while asleep
        sleep = 1'b1;
        repeat (10) @(posedge clk);
        #3 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        check_values("reset while asleep", pd === 1'b1 && code === 5'd16 && cal_done === 1'b0);
        #3 rst_n = 1'b1;
        repeat (5) @(posedge clk);

        count = 0;
        for (int k = 0; k < 10; k++) if (unknown[k]) count++;
        $display("unknown output bits (pd cal_en half ready cal_done code[4:0]): %b", unknown);
        $display("samples: %0d, wrong values: %0d", samples, wrong);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

    task automatic check_values(input string name, input bit ok);
        $display("%-24s %s  outputs %b", name, ok ? "PASS" : "FAIL", outputs);
        if (!ok) wrong++;
    endtask

endmodule
