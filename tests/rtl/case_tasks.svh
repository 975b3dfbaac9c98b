// ----------------------------------------------------------------------------
// case_tasks.svh  Pass and fail bookkeeping of the logic testbenches
// ----------------------------------------------------------------------------

int    passed = 0;
int    failed = 0;
int    case_errors = 0;
string case_name = "reset";

task automatic begin_case(input string name);
    case_name   = name;
    case_errors = 0;
endtask

task automatic end_case;
    if (case_errors == 0) passed++;
    else begin
        failed++;
        $display("FAIL %s (%0d errors)", case_name, case_errors);
    end
endtask

task automatic expect_true(input bit condition, input string message);
    if (!condition) begin
        case_errors++;
        if (case_errors <= 5) $display("  %s: %s at %0t", case_name, message, $time);
    end
endtask
