package require tcltest
namespace import ::tcltest::*
configure {*}$argv

test crash-1.1 {a test before the crash} -body {
    expr {1 + 1}
} -result 2

error "the file stops here"
