// The Icarus benches' shared report, included inside each bench module: errs (the bench's own
// int) counts a case's failed checks; fail() prints the first nine with the bench's where() (its
// cycle, its time, or nothing); report() prints the case's PASS or FAIL line and clears errs.
// `make test-rtl` counts the PASS and FAIL lines.
task automatic fail(input string what);
    errs++;
    if (errs < 10) $display("  %s%s", what, where());
endtask
task automatic report(input string name);
    if (errs == 0) $display("PASS %s", name);
    else           $display("FAIL %s (%0d errors)", name, errs);
    errs = 0;
endtask
