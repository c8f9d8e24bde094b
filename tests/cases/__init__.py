"""Generated deck cases"""
