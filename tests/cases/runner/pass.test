package require tcltest
namespace import ::tcltest::*

test fixture-1.1 {one} {expr {1 + 1}} 2
test fixture-1.2 {two} {string length ab} 2

cleanupTests
