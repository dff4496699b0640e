# Bench case: the deck's options in another order, a no-op whose deck text, and so its key, differs
summary = "the same options in another order"
corner = "tt_025C_1v80"
expect = "nothing"
order = ["reltol", "xmu", "method"]
