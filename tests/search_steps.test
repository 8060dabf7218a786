namespace eval ::search_steps::test {
    proc compare {name} {
        exec tclsh [file join $::root tcl search_steps.tcl] compare [file join $::root tests cases search_steps $name.log] 2>@1
    }
}

test search-steps-1 {the largest difference is found wherever it lies, against each reference and the zero step} -body {
    list [::search_steps::test::compare first] [::search_steps::test::compare second]
} -match glob -result [list \
    "model warped_10ps against plain_5ps: largest difference 0.3000 dB at code 3, picks 7 and 7,*
model warped_10ps against plain_2.5ps: largest difference 0.0000 dB at code 0, picks 7 and 7,*
model warped_10ps against zero_step: largest difference 0.0977 dB at code 3, picks 7 and 7,*" \
    "model warped_10ps against plain_5ps: largest difference 0.3000 dB at code 10, picks 7 and 7,*
model warped_10ps against plain_2.5ps: largest difference 0.0000 dB at code 0,*
model warped_10ps against zero_step: largest difference 0.0977 dB at code 10,*"]

test search-steps-2 {a different pick is reported with the warped pick's shortfall in the reference} -body {
    ::search_steps::test::compare tie
} -match glob -result "transistors warped_10ps against plain_5ps: largest difference 0.0070 dB at code 6, picks 7 and 6, the warped pick 0.0050 dB below*"

test search-steps-3 {a missing run or a short set of readings fails} -body {
    list [catch {::search_steps::test::compare missing} message] [string match "*holds no readings of plain_2.5ps*" $message] \
        [catch {::search_steps::test::compare short} message] [string match "*plain_5ps has 15 readings, not 16*" $message]
} -result {1 1 1 1}
