# Generator file test case: a TOML file cut off inside its table
[generators
inv_min = "gdstk
