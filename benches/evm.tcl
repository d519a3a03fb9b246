# evm: 802.15.4 stream through the decoder into the model
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas meas.tcl]
source [file join $root meas tx.tcl]
source [file join $root meas params.tcl]
source [file join $root meas model.tcl]
source [file join $root meas oqpsk.tcl]
source [file join $root meas evm.tcl]

set folder $::env(SIGNOFF_DIR)

# Model parameters from the array and slice runs at this corner
set parameters [params::model]
params::print $parameters

# Stream, and the record windows around each chip instant. A code sample reaches the load half a code
# period later at the decoder register, then up to a carrier period at the model's sampling step and one
# more before the model plays it.
set stream [oqpsk::stream]
set reference [dict get $stream reference]
set latency [expr {2440 / 2 + 96}]
set codes [file join $folder codes.txt]
set windows [file join $folder windows.txt]
set record [file join $folder record.txt]
oqpsk::write_codes $stream $codes decimal
puts "evm: [evm::write_windows $windows [evm::windows $reference -delay $latency]] windows"

# Decoder and model compiled by Verilator: the stream is 20 million model steps, which Icarus takes about
# 20 times longer to run (same record, byte for byte, at tt)
set build [file join $folder verilator]
set sources [lmap file {rtl/iq_decoder.sv model/gayal_quad.sv benches/evm_tb.sv} {file join $root $file}]
puts "evm: verilator"
file delete -force $build
if {[catch {exec verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module evm_tb \
        --Mdir $build --build-jobs 1 {*}$sources 2>@1} output]} {
    puts $output
    error "evm: verilator failed"
}
set image [file join $build Vevm_tb]
if {![file executable $image]} {
    error "evm: verilator wrote no $image"
}
file delete $record
puts "evm: run"
if {[catch {exec $image +codes=$codes +windows=$windows +out=$record {*}[model::plusargs $parameters] \
        2>@1} output]} {
    puts $output
    error "evm: the compiled model failed"
}
puts $output
if {[regexp -line {^(%Fatal|%Error|FATAL|ERROR).*$} $output line]} {
    error "evm: the compiled model reported \"$line\""
}
if {![regexp {\$finish} $output]} {
    error "evm: the compiled model did not reach \$finish"
}

# EVM at the chip instants
set result [evm::measure $record $reference -delay $latency]
puts [format "evm: %d chips, delay %.1f steps, gain %.4g, phase %.2f deg" [dict get $result chips] \
    [dict get $result delay_steps] [dict get $result gain] [dict get $result phase_deg]]
tx::figure evm_db [dict get $result evm_db]
