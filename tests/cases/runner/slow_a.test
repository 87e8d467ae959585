package require tcltest
namespace import ::tcltest::*

puts "slow_a start"
after 1000
puts "slow_a end"
test fixture-slow_a {waits a second} {expr {1}} 1

cleanupTests
