package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# shard overlap-1.*
# shard overlap-1.1
test overlap-1.1 {a test that two shards both select} -body {
    expr {1 + 1}
} -result 2

cleanupTests
