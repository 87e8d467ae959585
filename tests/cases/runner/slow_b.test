package require tcltest
namespace import ::tcltest::*

puts "slow_b start"
after 1000
puts "slow_b end"
test fixture-slow_b {waits a second} {expr {1}} 1

cleanupTests
