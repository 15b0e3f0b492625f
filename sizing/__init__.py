"""SAVIR mismatch sizing"""
