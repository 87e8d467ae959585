package require tcltest
namespace import ::tcltest::*

test fixture-2.1 {passes} {expr {2 * 2}} 4
test fixture-2.2 {fails, and is listed} {expr {2 * 2}} 5

cleanupTests
