# Generator file test case: names the gdstk generator for the generator tests' inv_min
[generators]
inv_min = "gdstk"
