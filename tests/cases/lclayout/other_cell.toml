# Generator file test case: names a generator for another cell only
[generators]
lullclock__inv_1 = "gdstk"
