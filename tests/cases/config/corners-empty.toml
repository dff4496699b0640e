# A corner file with comments only
