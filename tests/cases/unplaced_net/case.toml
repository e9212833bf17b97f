expect = "net n2 is not placed by the recipe"
