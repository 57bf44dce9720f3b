# Generator file test case: the cells are not under [generators]
inv_min = "gdstk"
