// Word crossing from the reference to the divider clock
`timescale 1ns/1ps

module rtl_word_tb;

    localparam int WORDS = 200;

    logic        ref_clk = 1'b0, div_clk = 1'b0, rst_n = 1'b0;
    logic [23:0] src_word = 24'h800000, dst_word, last_word;
    logic [23:0] written [0:WORDS];
    real         div_period;
    integer      seed = 11, count = 0, seen = 0, landed = 0, torn = 0, backward = 0, gap, k, found;

    word_handshake #(.WIDTH(24), .RESET_VALUE(24'h800000)) dut (
        .src_clk(ref_clk), .src_rst_n(rst_n), .src_word(src_word),
        .dst_clk(div_clk), .dst_rst_n(rst_n), .dst_word(dst_word)
    );

    always #5 ref_clk = ~ref_clk;
    initial begin
        #1.7;
        forever #(div_period / 2.0) div_clk = ~div_clk;
    end

    // Check every word that lands against those written, in order
    always @(posedge div_clk) begin
        #0.1;
        if (rst_n && dst_word !== last_word) begin
            found = -1;
            for (k = seen; k <= count; k = k + 1)
                if (found < 0 && written[k] === dst_word)
                    found = k;
            if (found < 0) begin
                torn = torn + 1;
                $display("torn word %h", dst_word);
            end else begin
                seen = found;
                landed = landed + 1;
            end
            last_word = dst_word;
        end
    end

    initial begin
        if (!$value$plusargs("period=%f", div_period)) begin
            $display("rtl_word_tb: ERROR needs +period=");
            $finish;
        end
        written[0] = 24'h800000;
        last_word = 24'h800000;
        repeat (3) @(posedge ref_clk);
        rst_n <= 1'b1;

        // Write words whose bits all change, at random gaps of 1 to 12 cycles
        for (count = 1; count <= WORDS; count = count + 1) begin
            gap = 1 + ($unsigned($random(seed)) % 12);
            repeat (gap) @(posedge ref_clk);
            case (count % 4)
                0: written[count] = 24'hFFFFFF ^ written[count - 1];
                1: written[count] = 24'h5A5A5A ^ {count[7:0], count[7:0], count[7:0]};
                2: written[count] = 24'hA5A5A5 ^ {count[7:0], count[7:0], count[7:0]};
                default: written[count] = $random(seed);
            endcase
            src_word <= written[count];
        end
        count = WORDS;
        repeat (40) @(posedge ref_clk);
        $display("words written=%0d landed=%0d torn=%0d final=%0d", WORDS, landed, torn,
                 dst_word === written[WORDS]);
        $finish;
    end

endmodule
