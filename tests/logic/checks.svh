// ------------------------------------------------------------------------------
// checks.svh  Case counting and the verdict line
// ------------------------------------------------------------------------------

    int cases    = 0;
    int failures = 0;
    int unknowns = 0;

    task automatic check(input bit condition, input string what);
        cases++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t ps", what, $time);
        end
    endtask

    // The last line is read by tests/test_rtl.py
    task automatic finish_bench();
        if (failures == 0 && unknowns == 0 && cases > 0)
            $display("PASS cases=%0d failures=0", cases);
        else
            $display("FAIL cases=%0d failures=%0d", cases, failures + unknowns);
        $finish;
    endtask
