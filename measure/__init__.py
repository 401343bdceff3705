"""Clock measurements"""
