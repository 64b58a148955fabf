// The Verilated model lists its ports sorted by C type, and vlnggen reads no
// port wider than 32 bits, so every output is 9 to 16 bits wide, one C type,
// and keeps the order below.
// ngspice keeps the outputs of one library in a static array, so the three
// channels share one model and a deck holds exactly one instance of it.
module control3 (
    input  wire [5:0]  drive,
    output wire [14:0] status,
    output wire [15:0] pulses_a,
    output wire [15:0] cycles_a,
    output wire [15:0] pulses_b,
    output wire [15:0] cycles_b,
    output wire [15:0] pulses_c,
    output wire [15:0] cycles_c
);

    // drive = {clk, rst_n, start, pulse_a, pulse_b, pulse_c}
    wire clk = drive[5];
    wire rst_n = drive[4];
    wire start = drive[3];

    // status = {int_window, frc_n, done, no_pulse, half_cycle} of channels a, b and c
    // frc crosses inverted because d_cosim outputs start low, so the operating
    // point has the reset switches closed.
    wire frc_a, frc_b, frc_c;

    assign status[13] = ~frc_a;
    assign status[8] = ~frc_b;
    assign status[3] = ~frc_c;

    conversion_control channel_a (
        .clk(clk), .rst_n(rst_n), .start(start), .pulse(drive[2]),
        .int_window(status[14]), .frc(frc_a), .done(status[12]),
        .count_pulses(pulses_a), .count_cycles(cycles_a), .half_cycle(status[10]),
        .no_pulse(status[11])
    );

    conversion_control channel_b (
        .clk(clk), .rst_n(rst_n), .start(start), .pulse(drive[1]),
        .int_window(status[9]), .frc(frc_b), .done(status[7]),
        .count_pulses(pulses_b), .count_cycles(cycles_b), .half_cycle(status[5]),
        .no_pulse(status[6])
    );

    conversion_control channel_c (
        .clk(clk), .rst_n(rst_n), .start(start), .pulse(drive[0]),
        .int_window(status[4]), .frc(frc_c), .done(status[2]),
        .count_pulses(pulses_c), .count_cycles(cycles_c), .half_cycle(status[0]),
        .no_pulse(status[1])
    );

endmodule
