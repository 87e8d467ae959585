package require tcltest
namespace import ::tcltest::*

test fixture-3.1 {fails, and is not listed} {expr {3 * 3}} 10

cleanupTests
