"""boostif production offset trim"""
