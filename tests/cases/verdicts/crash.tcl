# planted step (make test, mutant-verdicts): one PASS, then a Tcl error (the step is accounted
# for two verdicts); the summary must fail it
puts "PASS plant-crash first"
dict get {a 1} enable
puts "PASS plant-crash second"
