package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# shard nothing-*
test empty_shard-1.1 {a test outside the shard} -body {
    expr {1 + 1}
} -result 2

cleanupTests
