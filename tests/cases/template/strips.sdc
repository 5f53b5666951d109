# Test case of the row template: no ports, so nothing to constrain.
