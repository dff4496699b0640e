# A flavour file with comments only
