package require tcltest
namespace import ::tcltest::*

test fixture-5.1 {passes} {expr {5 + 5}} 10
test fixture-5.2 {skipped} -constraints nothing -body {expr {5 + 5}} -result 10

cleanupTests
