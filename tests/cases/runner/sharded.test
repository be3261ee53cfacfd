package require tcltest
namespace import ::tcltest::*
configure {*}$argv

test sharded-1.1 {the rest job writes under its own folder} -body {
    file tail [temporaryDirectory]
} -result sharded

# shard sharded-2.*
test sharded-2.1 {a shard writes under its own folder} -body {
    file tail [temporaryDirectory]
} -result sharded.1

test sharded-2.2 {a second test of the shard} -body {
    expr {1 + 1}
} -result 2

cleanupTests
