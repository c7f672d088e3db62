# ------------------------------------------------------------------------------
# paths_garbled.toml   A path whose design does not parse
# ------------------------------------------------------------------------------

[garbled]
design    = "tests/cases/path_garbled.v"
data      = [0, 1, 0, 0]
endpoints = [
    { from = "first/CLK", to = "second/D", clock = "rise", rise = 1, fall = 2 },
]
