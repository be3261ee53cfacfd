package require tcltest
namespace import ::tcltest::*
configure {*}$argv

test late_exit-1.1 {a test before the file exits with an error} -body {
    expr {1 + 1}
} -result 2

cleanupTests
exit 3
