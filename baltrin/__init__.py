"""Baltrin LNA: measurements, trim procedure and model"""
