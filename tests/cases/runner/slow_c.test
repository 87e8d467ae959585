package require tcltest
namespace import ::tcltest::*

puts "slow_c start"
after 1000
puts "slow_c end"
test fixture-slow_c {waits a second} {expr {1}} 1

cleanupTests
