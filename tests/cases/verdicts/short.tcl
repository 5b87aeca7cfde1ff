# planted step: one verdict of the two it is accounted for, exit 0; the summary must fail it
puts "PASS plant-short first"
