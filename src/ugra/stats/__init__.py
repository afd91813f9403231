"""Designs, surfaces, screening and statistics"""
