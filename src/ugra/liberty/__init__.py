"""Liberty header and writer"""
