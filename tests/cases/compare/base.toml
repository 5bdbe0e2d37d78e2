# Benches on both extractions of the drawn group, typical corner
kind = "models"
kit = "sky130"

[models]
no_liberty = "the macro has no timing library, so its own benches hold it"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
