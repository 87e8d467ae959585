package require tcltest
namespace import ::tcltest::*

test fixture-4.1 {passes, but the file stops before its summary} {expr {4 + 4}} 8

error "stopped early"
