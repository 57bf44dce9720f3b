"""gdstk layout generator for row cells"""
