"""every-finger cell layout synthesiser"""
