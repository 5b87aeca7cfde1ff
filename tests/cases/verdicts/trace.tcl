# planted step: both verdicts, exit 0, but an error trace printed between them (a crash that a
# wrapper swallowed); the summary must fail it
puts "PASS plant-trace first"
catch {dict get {a 1} enable}
puts $::errorInfo
puts "PASS plant-trace second"
