"""Measurement benches"""
