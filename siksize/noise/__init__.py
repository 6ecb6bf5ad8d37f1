"""Branch noise of the sensor model"""
