"""echocoil lane model and lane measurements"""
