`timescale 1ps/1ps

// This encoder pairs each coarse word with the fine word captured five clocks later and counts the ones of
// {CP, ~CN, FP, ~FN}, giving D1 + D2 + 14 (0 to 28). Only registers run at 1.28 GHz. A divide-by-four clock on the
// falling edge (frame, 320 MHz) takes the four newest pairs into four lanes that count in two register stages, and
// code[4:0] holds the oldest sample of a frame.
// Frame and code change at falling edges of clk. The sample whose fine word is captured at clk edge e appears in lane l
// of the frame registered at the falling edge after clk edge e + 11 - l, and its coarse word is the one captured at
// edge e - 5. Reset is asynchronous and active low, and must span a whole clk period. Frame first rises at the 10th
// falling clk edge after release, and the fourth frame is the first that carries samples.
module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [13:0] coarse,
    input  logic [13:0] fine,
    output logic [19:0] code,
    output logic        frame
);

    function automatic logic [2:0] ones7(input logic [6:0] word);
        ones7 = 3'd0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            ones7 += {2'b00, word[bit_index]};
    endfunction

    // reset release
    // The frame counter stays in reset for eight clocks after rst_n rises. Two of them synchronise the release, and
    // the rest flush the data registers, which have no reset, so that the first frame holds no unknown bits.
    logic [7:0] reset_pipe;
    logic       run_n;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[6:0], 1'b1};

    assign run_n = reset_pipe[7];

    // frame divider
    // The Johnson counter runs on the falling edge, so frame rises half a period after the 1.28 GHz registers change
    // and half a period before they change again. The lanes then take the four newest pairs straight from those
    // registers. An enable at 1.28 GHz would not fit, because the slow corner leaves no time for a mux.
    logic [1:0] divider;

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) divider <= 2'b00;
        else        divider <= {divider[0], ~divider[1]};

    assign frame = divider[1];

    // input registers and coarse delay
    // COARSE_DELAY matches path 2's delay, measured by the path-2 step bench, which reads it from here. A coarse
    // word reaches the DAC one clock after its capture, and the fine rings answer it about three clocks later
    // (residue and fine V-to-I), in a period whose word is captured two clocks after that.
    localparam int COARSE_DELAY = 5;

    logic [13:0] coarse_q, fine_q;
    logic [COARSE_DELAY-1:0][13:0] coarse_delay;

    always_ff @(posedge clk) begin
        coarse_q     <= coarse;
        coarse_delay <= {coarse_delay[COARSE_DELAY-2:0], coarse_q};
        fine_q       <= fine;
    end

    // deserialiser
    // A pair is {fine, coarse} of one sample. feed[3] is the newest pair and feed[0] the oldest.
    logic [27:0] pair;
    logic [2:0][27:0] shift;
    logic [3:0][27:0] feed;

    assign pair = {fine_q, coarse_delay[COARSE_DELAY-1]};
    assign feed = {pair, shift[0], shift[1], shift[2]};

    always_ff @(posedge clk)
        shift <= {shift[1:0], pair};

    // lane reset
    // The lanes leave reset on a frame edge. Their release has its own synchroniser on the rising edge, because a
    // path from the falling-edge registers to the rising edge would have half a period, which the slow corner cannot
    // meet. Both synchronisers release long before the first frame edge, so the lanes always start on it.
    logic [1:0] lane_sync;
    logic       lane_run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) lane_sync <= '0;
        else        lane_sync <= {lane_sync[0], 1'b1};

    always_ff @(posedge frame or negedge lane_sync[1])
        if (!lane_sync[1]) lane_run_n <= 1'b0;
        else               lane_run_n <= 1'b1;

    // lanes at 320 MHz
    for (genvar lane = 0; lane < 4; lane++) begin : lanes
        logic [27:0] word;
        logic [2:0]  cp_ones, cn_zeros, fp_ones, fn_zeros;
        logic [4:0]  sum;

        always_ff @(posedge frame or negedge lane_run_n)
            if (!lane_run_n) begin
                word <= '0;
                {cp_ones, cn_zeros, fp_ones, fn_zeros} <= '0;
                sum  <= '0;
            end else begin
                word     <= feed[lane];
                cp_ones  <= ones7(word[6:0]);
                cn_zeros <= ones7(~word[13:7]);
                fp_ones  <= ones7(word[20:14]);
                fn_zeros <= ones7(~word[27:21]);
                sum      <= {2'b00, cp_ones} + {2'b00, cn_zeros} + {2'b00, fp_ones} + {2'b00, fn_zeros};
            end

        assign code[5 * lane +: 5] = sum;
    end

endmodule
