namespace eval timecell::datasheet {}

proc timecell::datasheet::page {cell reference run} {
    return "# [dict get [dict get $cell tt] name]\n\n$run\n"
}
