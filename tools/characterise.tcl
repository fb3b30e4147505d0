# the model's parameters from the trim's characterisation transient
source [file join [file dirname [info script]] .. scripts trim.tcl]

set model [trim::characterise $trim::codes {}]
foreach name {f12_hz alpha tdelay_ns eps amp tstart_us} {
    trim::print model_$name [dict get $model $name]
}
