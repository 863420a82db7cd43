# Shared set-up of the test files
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file normalize [file dirname [info script]]/..]

# scratch folders of makeDirectory go under build, never into the tree
file mkdir $root/build/tests
configure -tmpdir $root/build/tests
set cases $root/tests/cases
source $root/scripts/views.tcl
source $root/tech/template.tcl
source $root/cells/sizing.tcl
set cells [lsort [lmap dir [glob -type d -directory $root/cells *] {file tail $dir}]]
