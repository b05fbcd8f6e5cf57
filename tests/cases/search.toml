# Trim search on a circuit that cannot work; used by tests/test_search.py only
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test configuration of the trim search, judged by its own test"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.20
temp = 27
params = {iref = 10e-6}

[library]
cells = ["opampa", "opampb", "opampc", "tia_bias", "tia_switch", "tia_trim"]
schematic = "circuits/{cell}.sp"

[[bench]]
name = "unpowered"
deck = "tests/cases/search_unpowered.sp"

[[spec]]
name = "unpowered_trim_code"
figure = "unpowered.trim_code"
min = 0
max = 15
about = "Code of a search on an unpowered circuit; never printed"
at = {range_mhz = 4}
