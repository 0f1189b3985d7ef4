"""boostif measurement code"""
