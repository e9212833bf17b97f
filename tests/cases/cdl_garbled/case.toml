expect = "anp_schmitt33_x1.cdl:8: XMN1 needs four nodes and a model"
