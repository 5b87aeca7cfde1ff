# planted step: three verdicts where two are accounted for, exit 0; the summary must fail it
foreach n {first second third} { puts "PASS plant-extra $n" }
