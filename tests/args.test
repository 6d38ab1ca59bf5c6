# ============================================================================
# args.test  tcltest cases for the make variable checks
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDirectory [file dirname [file normalize [info script]]]
set projectDirectory [file dirname $testDirectory]
source [file join $projectDirectory scripts args.tcl]
cd $projectDirectory

# ---------------------------------------------------------------- corners
test args-corners-1 {corners come through the included limits file} -body {
    lsort [args::corners signoff/laitune.toml]
} -result {ff ss ss_hot tt}

test args-corners-2 {a configuration without corners fails} -body {
    args::corners tests/cases/args_no_corner.toml
} -returnCodes error -match glob -result {*names no corner}

test args-corners-3 {a missing configuration fails} -body {
    args::corners tests/cases/no_such.toml
} -returnCodes error -match glob -result {cannot read*}

test args-corner-1 {a list of known corners passes} -body {
    args::check {-config signoff/laitune.toml -corner tt,ss_hot}
} -result {}

test args-corner-2 {an unknown corner fails, also late in a list} -body {
    args::check {-config signoff/laitune.toml -corner tt,slow}
} -returnCodes error -match glob -result {CORNER 'slow' is not a corner*}

test args-corner-3 {an empty corner fails} -body {
    args::check {-config signoff/laitune.toml -corner {}}
} -returnCodes error -match glob -result {CORNER is empty*}

# ---------------------------------------------------------------- band
test args-band-1 {lo and hi pass} -body {
    args::check {-band lo}
    args::check {-band hi}
} -result {}

test args-band-2 {another band fails} -body {
    args::check {-band mid}
} -returnCodes error -result {BAND 'mid' must be lo or hi}

# ---------------------------------------------------------------- vtune
test args-vtune-1 {both ends of the range pass} -body {
    args::check {-vtune 0.1}
    args::check {-vtune 1.1}
    args::check {-vtune 6e-1}
} -result {}

test args-vtune-2 {below the range fails} -body {
    args::check {-vtune 0.05}
} -returnCodes error -result {VTUNE 0.05 V lies outside 0.1 to 1.1 V}

test args-vtune-3 {above the range fails} -body {
    args::check {-vtune 1.2}
} -returnCodes error -result {VTUNE 1.2 V lies outside 0.1 to 1.1 V}

test args-vtune-4 {a value with a unit is not a number} -body {
    args::check {-vtune 0.6V}
} -returnCodes error -result {VTUNE '0.6V' is not a number}

test args-vtune-5 {an empty value is not a number} -body {
    args::check {-vtune {}}
} -returnCodes error -result {VTUNE '' is not a number}

# ---------------------------------------------------------------- usage
test args-usage-1 {an unknown option fails} -body {
    args::check {-speed 2}
} -returnCodes error -result {unknown option -speed}

test args-usage-2 {a corner without its configuration fails} -body {
    args::check {-corner tt}
} -returnCodes error -result {-corner needs -config}

test args-script-1 {the script exits 1 with its message} -body {
    set code [catch {exec [info nameofexecutable] scripts/args.tcl -band x} message]
    list $code [string match "make: BAND 'x' must be lo or hi*" $message]
} -result {1 1}

cleanupTests
