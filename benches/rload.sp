rload: both output loads at the operating current

* SUPPLY AND LOADS
* Each load sinks about half of the full-scale current, as at mid-scale.
Vdd vdd 0 {vdd}
Xdut vdd 0 outp outn rload
Ip outp 0 0.5m
In outn 0 0.5m

.control
op
let rload_p_ohm = (v(vdd) - v(outp)) / 0.5e-3
let rload_n_ohm = (v(vdd) - v(outn)) / 0.5e-3
let mismatch_pct = 200 * abs(rload_p_ohm - rload_n_ohm) / (rload_p_ohm + rload_n_ohm)
echo "rload_p_ohm = $&rload_p_ohm"
echo "rload_n_ohm = $&rload_n_ohm"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
