"""Kit, cells and derived device models"""
