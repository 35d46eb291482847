* Leakage check at the operating point: prints the leakage that the detector applies and stops outside 5% of
* the asked value. Benches that co-simulate the sequencer check after their transient instead, because Icarus
* runs once for each ngspice process.
.control
op
let leakage_na = i(v.xbench.xdetector.vsense) * 1e9
let asked_na = v(xbench.leakage_asked) * 1e9
echo "leakage_na = $&leakage_na"
if abs(leakage_na / asked_na - 1) > 0.05
  echo "ERROR: the detector leaks $&leakage_na nA, $&asked_na nA was asked"
  quit 1
end
destroy all
.endc
