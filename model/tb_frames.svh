// tb_frames.svh: what model/tb_rows.sv and model/tb_pol.sv share, included inside each module:
// the chain benches' time base (benches/inc/seq_drive.spice: clock edges at 51 ns + k 100 ns, a
// 200 ns row pulse every 20 us from 1.001 us, so that row n's tick 0 starts at 1.051 us + n 20 us)
// and the frame list, +frames=FILE with one line "X Y" (two reals) per frame, at most 8192.
// The including module declares clk, row, fa, fb, nf, fd, rc and fname.
    initial begin
        #51 forever #50 clk = ~clk;
    end

    initial begin
        #1001;
        forever begin
            row = 1'b1; #200; row = 1'b0; #19800;
        end
    end

    // Reads +frames=FILE into fa, fb and nf; a missing, empty, unreadable or over-long list stops
    // the run with an error naming the bench (who).
    task automatic read_frames(input string who);
        if (!$value$plusargs("frames=%s", fname)) begin
            $display("%s: error: no +frames=FILE", who);
            $fatal(1);
        end
        fd = $fopen(fname, "r");
        if (fd == 0) begin
            $display("%s: error: cannot open %s", who, fname);
            $fatal(1);
        end
        while (!$feof(fd)) begin
            if (nf == 8192) begin
                $display("%s: error: more than 8192 frames in %s", who, fname);
                $fatal(1);
            end
            rc = $fscanf(fd, "%f %f\n", fa[nf], fb[nf]);
            if (rc == 2) nf = nf + 1;
            else if (rc != -1) begin
                $display("%s: error: unreadable line %0d in %s", who, nf + 1, fname);
                $fatal(1);
            end
        end
        $fclose(fd);
        if (nf == 0) begin
            $display("%s: error: no frames in %s", who, fname);
            $fatal(1);
        end
    endtask
