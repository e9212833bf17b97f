expect = "more than its budget of 45.0 um"
