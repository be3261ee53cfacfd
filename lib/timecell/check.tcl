namespace eval timecell::check {}
