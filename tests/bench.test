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

puts "bench.test: log problems"

test problem-gmin {a log whose only complaint is a gmin warning has no problem} -body {
    bench::log_problem deck "Circuit: x\nWarning: singular matrix:  check node n.xreg.xrs.nr1#i2\nvreg_mean = 8.48e-01\n"
} -result ""

test problem-error {an error after a gmin warning is the problem} -body {
    bench::log_problem deck "Warning: singular matrix:  check node a\nError: singular matrix in transient analysis\n"
} -result "ngspice deck: Error: singular matrix in transient analysis"

test problem-timestep {a time step too small after a gmin warning is the problem} -body {
    bench::log_problem deck "Warning: singular matrix:  check node a\ndoAnalyses: TRAN:  Timestep too small; trouble with node b\n"
} -result "ngspice deck: doAnalyses: TRAN:  Timestep too small; trouble with node b"

test problem-later {a warning that follows other text on its line is the problem} -body {
    bench::log_problem deck "trouble at node b; Warning: singular matrix\n"
} -result "ngspice deck: trouble at node b; Warning: singular matrix"

test problem-clean {a clean log has no problem} -body {
    bench::log_problem deck "Circuit: x\nvreg_mean = 8.48e-01\n"
} -result ""

cleanupTests
