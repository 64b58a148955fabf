module conversion_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        pulse,
    output logic        int_window,
    output logic        frc,
    output logic        done,
    output logic [15:0] count_pulses,
    output logic [15:0] count_cycles,
    output logic        half_cycle,
    output logic        no_pulse
);

    localparam int WINDOW_CYCLES = 200;
    localparam int HOLD_CYCLES = 4;
    localparam logic [15:0] COUNT_MAX = 16'hffff;

    typedef enum logic [1:0] {IDLE, WINDOW, RESIDUAL} state_t;

    // reset release synchroniser
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // pulse domain gray counter
    // These flops take the synchronised reset, so the first clock edge clears
    // them even when rst_n is low from time zero with no edge on it. The reset
    // ends while frc still holds pulse high, so no pulse edge is near it.
    logic [2:0] pulse_binary;
    logic [2:0] pulse_gray;
    logic [2:0] pulse_next;

    assign pulse_next = pulse_binary + 3'd1;

    always_ff @(posedge pulse or negedge reset_n) begin
        if (!reset_n) begin
            pulse_binary <= '0;
            pulse_gray <= '0;
        end else begin
            pulse_binary <= pulse_next;
            pulse_gray <= pulse_next ^ (pulse_next >> 1);
        end
    end

    // falling edge gray synchroniser
    logic [2:0] gray_fall_meta;
    logic [2:0] gray_fall_sync;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_fall_meta <= '0;
            gray_fall_sync <= '0;
        end else begin
            gray_fall_meta <= pulse_gray;
            gray_fall_sync <= gray_fall_meta;
        end
    end

    // gray and start synchronisers
    // gray_fall moves the falling edge sample to the rising edge, so at each
    // rising edge it holds the count taken half a cycle after pulses_last and
    // half a cycle before pulses_seen.
    logic [2:0] gray_meta;
    logic [2:0] gray_sync;
    logic [2:0] gray_fall;
    logic [1:0] start_pipe;
    logic       start_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            gray_fall <= '0;
            start_pipe <= '0;
            start_last <= 1'b0;
        end else begin
            gray_meta <= pulse_gray;
            gray_sync <= gray_meta;
            gray_fall <= gray_fall_sync;
            start_pipe <= {start_pipe[0], start};
            start_last <= start_pipe[1];
        end
    end

    // new pulses in this cycle
    logic [2:0] pulses_seen;
    logic [2:0] pulses_last;
    logic [2:0] pulses_fall;
    logic [2:0] increment;
    logic       late_half;
    logic       start_edge;

    assign pulses_seen = {gray_sync[2], gray_sync[2] ^ gray_sync[1], ^gray_sync};
    assign pulses_fall = {gray_fall[2], gray_fall[2] ^ gray_fall[1], ^gray_fall};
    assign increment = pulses_seen - pulses_last;
    assign start_edge = start_pipe[1] & ~start_last;

    // no new pulse by the falling edge
    assign late_half = pulses_fall == pulses_last;

    // conversion sequence
    // Every decision below takes the same increment, so a pulse near the
    // window end goes either into N or ends n, never both.
    state_t     state;
    logic       frc_q;
    logic [1:0] frc_age;
    logic       start_pending;
    logic [7:0] window_count;
    logic [16:0] pulse_sum;

    assign pulse_sum = {1'b0, count_pulses} + {14'd0, increment};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            pulses_last <= '0;
            frc_q <= 1'b1;
            frc_age <= '0;
            start_pending <= 1'b0;
            window_count <= '0;
            int_window <= 1'b0;
            done <= 1'b0;
            no_pulse <= 1'b0;
            half_cycle <= 1'b0;
            count_pulses <= '0;
            count_cycles <= '0;
        end else begin
            pulses_last <= pulses_seen;

            case (state)
                IDLE: begin
                    if (frc_age != 2'(HOLD_CYCLES - 1))
                        frc_age <= frc_age + 2'd1;
                    if (start_edge)
                        start_pending <= 1'b1;

                    // frc has been high for frc_age + 1 cycles at this edge. The start
                    // waits until the pulse made by frc rising has left the synchroniser.
                    if ((start_pending || start_edge) && frc_age == 2'(HOLD_CYCLES - 1)) begin
                        state <= WINDOW;
                        start_pending <= 1'b0;
                        window_count <= '0;
                        int_window <= 1'b1;
                        done <= 1'b0;
                        no_pulse <= 1'b0;
                        half_cycle <= 1'b0;
                        count_pulses <= '0;
                        count_cycles <= '0;
                    end
                end

                WINDOW: begin
                    frc_q <= 1'b0;
                    frc_age <= '0;
                    count_pulses <= pulse_sum[16] ? COUNT_MAX : pulse_sum[15:0];
                    window_count <= window_count + 8'd1;
                    if (window_count == 8'(WINDOW_CYCLES - 1)) begin
                        state <= RESIDUAL;
                        int_window <= 1'b0;
                    end
                end

                RESIDUAL: begin
                    if (increment != 3'd0 || count_cycles == COUNT_MAX) begin
                        state <= IDLE;
                        frc_q <= 1'b1;
                        done <= 1'b1;
                        no_pulse <= increment == 3'd0;
                        half_cycle <= increment != 3'd0 && count_cycles != COUNT_MAX && late_half;
                    end else begin
                        count_cycles <= count_cycles + 16'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // rst_n also drives frc directly, so the reset switch is closed from
    // time zero in simulators that fire no edge there
    assign frc = frc_q | ~rst_n;

endmodule
