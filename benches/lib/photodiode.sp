* Photodiode across the inputs: 10 pF and 1 GOhm; its current source is the bench's own
cpd inp inn 10p
rpd inp inn 1g
