# Bench support tests
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib bench.tcl]

puts "bench.test: gmin warnings"

test gmin-plain {ngspice's own warning line passes} -body {
    bench::gmin_warning "Warning: singular matrix:  check node xbias.net3"
} -result 1

test gmin-behind-debug {the warning behind a model's debug fragment passes} -body {
    bench::gmin_warning "OSDI(debug) n.Warning: singular matrix:  check nodes q.xbias.xq2.qnpn13g2#emitter and xbias.xr0.dt"
} -result 1

test gmin-error {an error that names a singular matrix does not pass} -body {
    bench::gmin_warning "Error: singular matrix in transient analysis"
} -result 0

test gmin-later {a warning later in a line after other text does not pass} -body {
    bench::gmin_warning "doAnalyses: TRAN:  Timestep too small; Warning: singular matrix"
} -result 0

test gmin-debug-error {a debug fragment followed by an error does not pass} -body {
    bench::gmin_warning "OSDI(debug) n.Error: singular matrix"
} -result 0

test gmin-empty {an empty line does not pass} -body {
    bench::gmin_warning ""
} -result 0

cleanupTests
