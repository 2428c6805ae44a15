module selquad_cal #(
    parameter int FILTER_WAIT = 9,
    parameter int WAKE_CYCLES = 2,
    parameter logic [4:0] MID_CODE = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       cal_req,
    input  logic       cmp,
    input  logic       ana_ok,
    input  logic       code_ovr_en,
    input  logic [4:0] code_ovr,
    output logic       pd,
    output logic       cal_en,
    output logic [4:0] code,
    output logic       half,
    output logic       ready,
    output logic       cal_done
);

    typedef enum logic [1:0] {ASLEEP, WAKING, IDLE, SEARCH} state_t;

    state_t     state;
    logic [1:0] sleep_sync;
    logic [1:0] req_sync;
    logic       sleep_s;
    logic       req_s;
    logic       req_seen;
    logic       req_edge;
    logic       clock_enable;
    logic       gclk;

    logic [1:0] ana_sync;
    logic       ana_s;
    logic       ana_seen;
    logic       ana_drop;
    logic [1:0] wake_count;
    logic       woken;

    logic [4:0] held;
    logic       valid;
    logic       pending;
    logic [4:0] trial;
    logic [4:0] trial_bit;
    logic [3:0] wait_count;
    logic       want_search;
    logic       strobe_next;

    // synchronisers on the free-running clock
    // reset to asleep, so the analog part stays off until sleep is seen low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sleep_sync <= 2'b11;
            req_sync   <= 2'b00;
        end else begin
            sleep_sync <= {sleep_sync[0], sleep};
            req_sync   <= {req_sync[0], cal_req};
        end
    end

    assign sleep_s  = sleep_sync[1];
    assign req_s    = req_sync[1];
    assign req_edge = req_s & ~req_seen;

    // clock gate
    // the clock stops once the FSM sits asleep; a new cal_req opens it for the edge that records it
    assign clock_enable = ~sleep_s | (state != ASLEEP) | req_edge;

`ifdef KIT_CLOCK_GATE
    sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(clock_enable), .GCLK(gclk));
`else
    logic gate_latch;
    always_latch begin
        if (!clk) gate_latch = clock_enable;
    end
    assign gclk = clk & gate_latch;
`endif

    // ana_ok synchroniser, cleared while the analog part is off
    assign ana_s    = ana_sync[1];
    assign ana_drop = ana_seen & ~ana_s;

    assign woken = (wake_count == 2'(WAKE_CYCLES));
    assign want_search = (pending | ~valid) & ~code_ovr_en;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= ASLEEP;
            pd         <= 1'b1;
            ana_sync   <= 2'b00;
            ana_seen   <= 1'b0;
            wake_count <= '0;
            req_seen   <= 1'b0;
            held       <= MID_CODE;
            valid      <= 1'b0;
            pending    <= 1'b0;
            trial      <= MID_CODE;
            trial_bit  <= 5'b10000;
            wait_count <= '0;
            half       <= 1'b0;
        end else begin
            req_seen <= req_s;
            if (req_edge) pending <= 1'b1;

            if (pd) begin
                ana_sync <= 2'b00;
                ana_seen <= 1'b0;
            end else begin
                ana_sync <= {ana_sync[0], ana_ok};
                ana_seen <= ana_s;
            end

            if (!pd && !woken) wake_count <= wake_count + 2'd1;

            if (sleep_s && state != ASLEEP) begin
                // abort: the trial is dropped and the held code returns to the pins
                if (state == SEARCH) pending <= 1'b1;
                state      <= ASLEEP;
                pd         <= 1'b1;
                half       <= 1'b0;
                ana_sync   <= 2'b00;
                ana_seen   <= 1'b0;
            end else if (state != ASLEEP && ana_drop) begin
                // VCC lost while awake: the held code is no longer trusted
                valid      <= 1'b0;
                half       <= 1'b0;
                wake_count <= '0;
                state      <= WAKING;
            end else begin
                case (state)
                    ASLEEP: begin
                        if (!sleep_s) begin
                            pd         <= 1'b0;
                            wake_count <= '0;
                            state      <= WAKING;
                        end
                    end

                    WAKING: begin
                        if (ana_s && woken) state <= IDLE;
                    end

                    IDLE: begin
                        if (want_search) begin
                            pending    <= 1'b0;
                            trial      <= 5'b10000;
                            trial_bit  <= 5'b10000;
                            wait_count <= '0;
                            half       <= 1'b1;
                            state      <= SEARCH;
                        end
                    end

                    SEARCH: begin
                        if (code_ovr_en) begin
                            pending <= 1'b1;
                            half    <= 1'b0;
                            state   <= IDLE;
                        end else if (wait_count != 4'(FILTER_WAIT)) begin
                            wait_count <= wait_count + 4'd1;
                        end else begin
                            // cmp is the decision of the strobe one edge back, at the half-step midpoint
                            wait_count <= '0;
                            trial_bit  <= trial_bit >> 1;
                            if (trial_bit[0]) begin
                                held  <= cmp ? trial & ~trial_bit : trial;
                                valid <= 1'b1;
                                half  <= 1'b0;
                                state <= IDLE;
                            end else begin
                                trial <= (cmp ? trial & ~trial_bit : trial) | (trial_bit >> 1);
                            end
                        end
                    end
                endcase
            end
        end
    end

    // strobe window
    // launched on the falling edge so cal_en is steady over the one rising edge that strobes
    assign strobe_next = (state == SEARCH) && !sleep_s && !ana_drop && !code_ovr_en
                         && (wait_count == 4'(FILTER_WAIT - 1));

    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n) cal_en <= 1'b0;
        else        cal_en <= strobe_next;
    end

    // outputs
    always_comb begin
        if (code_ovr_en)           code = code_ovr;
        else if (state == SEARCH)  code = trial;
        else                       code = held;
    end

    assign ready    = (state == IDLE) && (valid || code_ovr_en) && !want_search;
    assign cal_done = valid && (state != SEARCH);

endmodule
