package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib logic_log.tcl]

set good "PASS first\nFAIL second error 0.512 C\nresolution_mc = 12.49\nfailures = 1\nchecks = 2\n"

# KNOWN ANSWER
test logic-log-known {a bench log with one failure is read whole} -body {
    set result [logic_log::read_log [file join $here cases logic_pass.log]]
    list [dict get $result failures] [dict get $result checks] [dict get $result failed] \
        [llength [dict get $result passed]] [dict get $result figures resolution_mc] \
        [dict get $result figures step_mid_d13_fraction] [dict exists $result figures failures]
} -result {1 5 {{ramp_reads_midpoint {error 0.512 C, budget 0.364 C}}} 4 12.49 0.501 0}

test logic-log-clean {a clean log has no failed checks} -body {
    set result [logic_log::parse "PASS first\nPASS second\nfailures = 0\nchecks = 2\n"]
    list [dict get $result failures] [dict get $result passed] [dict get $result failed]
} -result {0 {first second} {}}

# MISSING PARTS
test logic-log-no-final {a log cut before its totals fails} -body {
    logic_log::parse "PASS first\nFAIL second error 0.512 C\n"
} -returnCodes error -result {no final 'failures =' line; the bench did not finish}

test logic-log-no-checks-line {a log without the checks total fails} -body {
    logic_log::parse "PASS first\nfailures = 0\n"
} -returnCodes error -result {no final 'checks =' line; the bench did not finish}

test logic-log-missing-file {a missing log fails} -body {
    logic_log::read_log /nonexistent/therm_logic_tb.log
} -returnCodes error -match glob -result {no log at*}

test logic-log-zero-checks {a bench that made no checks fails} -body {
    logic_log::parse "failures = 0\nchecks = 0\n"
} -returnCodes error -result {the bench made no checks}

# DISAGREEING TOTALS
test logic-log-checks-disagree {a checks total above the verdict lines fails} -body {
    logic_log::parse [string map {"checks = 2" "checks = 3"} $good]
} -returnCodes error -result {2 PASS and FAIL lines, but the bench counted 3 checks}

test logic-log-failures-disagree {a FAIL line the bench did not count fails} -body {
    logic_log::parse [string map {"failures = 1" "failures = 0"} $good]
} -returnCodes error -result {1 FAIL lines, but the bench counted 0 failures}

test logic-log-repeated {a check reported twice fails} -body {
    logic_log::parse "PASS first\nPASS first\nfailures = 0\nchecks = 2\n"
} -returnCodes error -result {check first reported twice}

test logic-log-after-totals {a verdict after the totals fails} -body {
    logic_log::parse "PASS first\nfailures = 0\nchecks = 1\nFAIL late error 1 C\n"
} -returnCodes error -result {check late reported after the totals}

# GARBLED LINES
test logic-log-bare-fail {a FAIL without a name fails} -body {
    logic_log::parse "PASS first\nFAIL\nfailures = 0\nchecks = 1\n"
} -returnCodes error -result {unparsed verdict line: FAIL}

test logic-log-fail-colon {a FAIL in another form fails} -body {
    logic_log::parse "PASS first\nFAIL: second\nfailures = 0\nchecks = 1\n"
} -returnCodes error -result {unparsed verdict line: FAIL: second}

test logic-log-pass-trailer {a PASS with trailing words fails} -body {
    logic_log::parse "PASS first of two\nfailures = 0\nchecks = 1\n"
} -returnCodes error -result {unparsed verdict line: PASS first of two}

test logic-log-unknown-figure {an unknown figure fails} -body {
    logic_log::parse "PASS first\ntrim_word = x\nfailures = 0\nchecks = 1\n"
} -returnCodes error -result {figure trim_word is not a number: x}

test logic-log-garbled-total {a total that is not a count fails} -body {
    logic_log::parse "PASS first\nfailures = 0.5\nchecks = 1\n"
} -returnCodes error -result {failures = 0.5 is not a count}

test logic-log-fatal {a simulator error line fails} -body {
    logic_log::parse "PASS first\nFATAL: therm_logic_tb.sv:600: bench still running\nfailures = 0\nchecks = 1\n"
} -returnCodes error -match glob -result {simulator error: FATAL:*}

cleanupTests
