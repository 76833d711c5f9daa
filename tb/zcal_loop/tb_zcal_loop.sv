// zcal_engine from reset on comparator decisions read from +decisions=FILE, one 0 or 1 a line

`timescale 1ps / 1fs

module tb_zcal_loop;

    localparam int MAX_DECISIONS = 1024;

    logic clk = 1'b0;
    logic rst_n = 1'b0;

    // clk_word; the engine steps at every second edge
    always #500 clk = ~clk;

    logic [6:0] pu_code, pd_code, zpu_code, zpd_code;
    logic       pu_half, pd_half, zcal_sel, zcal_swap, zcal_clk, zcal_out;
    logic       done, fail_pu, fail_pd;

    zcal_engine engine (
        .clk(clk), .rst_n(rst_n), .start(1'b0),
        .pu_code(pu_code), .pu_half(pu_half), .pd_code(pd_code), .pd_half(pd_half),
        .zcal_sel(zcal_sel), .zcal_swap(zcal_swap), .zcal_clk(zcal_clk), .zcal_out(zcal_out),
        .zpu_code(zpu_code), .zpd_code(zpd_code), .done(done),
        .fail_pu(fail_pu), .fail_pd(fail_pd));

    // decisions

    bit decisions[MAX_DECISIONS];
    bit adapt = 1'b0;
    int known = 0;
    int strobe = 0;
    longint cycles = 0;
    longint max_cycles = 200000;

    task automatic load(input string path);
        int file, value;
        string line;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ZLOOP ERROR cannot open %s", path);
            $finish;
        end
        while ($fgets(line, file) != 0) begin
            if (line == "0\n" || line == "0") value = 0;
            else if (line == "1\n" || line == "1") value = 1;
            else begin
                $display("ZLOOP ERROR decision %0d is not 0 or 1", known);
                $finish;
            end
            if (known == MAX_DECISIONS) begin
                $display("ZLOOP ERROR more than %0d decisions", MAX_DECISIONS);
                $finish;
            end
            decisions[known] = value[0];
            known++;
        end
        $fclose(file);
    endtask

    // The comparator's latch changes at the rising edge and holds through the low phase,
    // so a decision is driven just after its strobe rises, as the replica model does.
    // +adapt is a diagnostic. It feeds the engine out ^ zcal_sel ^ zcal_swap, the polarity
    // that the engine assumed before its fix, and the search must then fail.
    always @(posedge zcal_clk) begin
        $display("ZLOOP STROBE %0d %0d %0d %0d %0d %0d %0d", strobe, pu_code, pu_half, pd_code, pd_half,
                 zcal_sel, zcal_swap);
        if (strobe >= known) begin
            $display("ZLOOP REQUEST %0d %0d %0d %0d %0d %0d %0d", strobe, pu_code, pu_half, pd_code, pd_half,
                     zcal_sel, zcal_swap);
            $finish;
        end
        zcal_out <= decisions[strobe] ^ (adapt & (zcal_sel ^ zcal_swap));
        strobe++;
    end

    always @(posedge clk) begin
        cycles++;
        if (done) begin
            $display("ZLOOP DONE %0d %0d %0d %0d %0d %0d %0d", zpu_code, zpd_code, fail_pu, fail_pd, strobe, known,
                     adapt);
            $finish;
        end
        if (cycles == max_cycles) begin
            $display("ZLOOP ERROR not done after %0d cycles", max_cycles);
            $finish;
        end
    end

    initial begin
        string path;
        zcal_out = 1'b0;
        if (!$value$plusargs("decisions=%s", path)) begin
            $display("ZLOOP ERROR no +decisions=FILE");
            $finish;
        end
        void'($value$plusargs("max_cycles=%d", max_cycles));
        adapt = $test$plusargs("adapt");
        load(path);
        repeat (4) @(posedge clk);
        #100 rst_n = 1'b1;
    end

endmodule
