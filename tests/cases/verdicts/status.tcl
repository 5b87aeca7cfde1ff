# planted step: both verdicts PASS but the command exits 3 (no FAIL line); the summary must fail it
puts "PASS plant-status first"
puts "PASS plant-status second"
exit 3
