// Offset search of the logic against measured sampler thresholds, one sampler after another.
`timescale 1ns / 1ps

module mismatch_search;

    localparam int WIDTH   = 16;
    localparam int TIMEOUT = 4000;

    logic             clk = 1'b0;
    logic             search_clk = 1'b0;
    logic             enable = 1'b1;
    logic             rst_n = 1'b0;
    logic             start = 1'b0;
    logic [WIDTH-1:0] decision = '0;
    logic [5:0]       trim;
    logic             busy, done, fail;

    // settle and limit as lane_ctrl sets them
    ocal_search #(.WIDTH(WIDTH), .VOTES(64), .SETTLE(12), .LIMIT(28)) search (
        .clk(search_clk), .rst_n(rst_n), .enable(enable), .start(start),
        .decision_ones(5'($countones(decision))), .decision_valid(1'b1),
        .trim(trim), .busy(busy), .done(done), .fail(fail));

    always #1 clk = ~clk;

    // The search runs at twice the rate of clk with every second edge enabled, as in lane_ctrl.
    // Its enabled edges fall 0.5 ns before the rising edges of clk, so it sees the same decisions
    // and start as it did on clk itself, with no race between the two clocks.
    always #0.5 search_clk = ~search_clk;
    always @(posedge search_clk) enable <= !enable;

    // thresholds in uV for the 64 trim codes, indexed by the code itself (sign in bit 5)
    integer threshold [0:63];
    integer noise_uv;
    integer seed;
    integer file, samplers, sampler, code, cycles, value, got;
    string  path;

    // a decision is 1 when 0 V lies above the threshold plus the decision noise
    always @(negedge clk) begin
        for (int i = 0; i < WIDTH; i++)
            decision[i] <= ($dist_normal(seed, 0, noise_uv) - threshold[trim]) > 0;
    end

    initial begin
        if (!$value$plusargs("thresholds=%s", path)) $fatal(1, "no +thresholds=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        got = $fscanf(file, "%d %d\n", samplers, noise_uv);
        if (got != 2) $fatal(1, "garbled header in %s", path);

        for (sampler = 0; sampler < samplers; sampler++) begin
            got = $fscanf(file, "%d", seed);
            if (got != 1) $fatal(1, "garbled seed for sampler %0d", sampler);
            for (code = 0; code < 64; code++) begin
                got = $fscanf(file, "%d", value);
                if (got != 1) $fatal(1, "garbled threshold %0d of sampler %0d", code, sampler);
                threshold[code] = value;
            end

            rst_n = 1'b0;
            repeat (2) @(posedge clk);
            rst_n = 1'b1;
            @(posedge clk);
            start <= 1'b1;
            @(posedge clk);
            start <= 1'b0;

            cycles = 0;
            while (!done && cycles < TIMEOUT) begin
                @(posedge clk);
                cycles++;
            end
            if (!done) $display("sampler %0d timeout", sampler);
            else $display("sampler %0d trim %0d fail %0d cycles %0d", sampler, trim, fail, cycles);
        end
        $display("search finished");
        $finish;
    end

endmodule
