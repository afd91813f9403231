"""Accuracy checks and verdicts"""
