"""novagm measurement code"""
