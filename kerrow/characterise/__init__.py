"""characterise"""
