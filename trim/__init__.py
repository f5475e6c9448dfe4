"""Production trim"""
