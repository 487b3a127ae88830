"""mocrel design tools"""
