# ------------------------------------------------------------------------------
# paths_unwritten.toml   A path through a cell without written Liberty
# ------------------------------------------------------------------------------

[unwritten]
design    = "tests/cases/path_unwritten.v"
data      = [0, 1, 0, 0]
endpoints = [
    { from = "first/CLK", to = "q", clock = "rise", rise = 2, fall = 1 },
]
