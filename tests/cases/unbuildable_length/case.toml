expect = "XMN4 l 0.4 um cannot be built"
