# control step: both verdicts, exit 0, nothing else; the summary must pass it (else the plants
# prove nothing)
puts "PASS plant-good first"
puts "PASS plant-good second"
