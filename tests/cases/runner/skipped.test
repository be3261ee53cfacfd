package require tcltest
namespace import ::tcltest::*
configure {*}$argv

testConstraint never 0
test skipped-1.1 {a test whose constraint is never met} -constraints never -body {
    expr {1 + 1}
} -result 2

cleanupTests
