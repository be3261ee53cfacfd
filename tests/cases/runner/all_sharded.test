package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# shard all_sharded-1.*
test all_sharded-1.1 {the only test, in a shard} -body {
    expr {1 + 1}
} -result 2

cleanupTests
