"""Study of the weight set"""
