# Generator file test case: a generator that the build does not know
[generators]
inv_min = "magic"
