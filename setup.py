"""Build of the routing core"""

from setuptools import Extension, setup

setup(ext_modules=[Extension("lullclock.layout._negotiate", ["src/lullclock/layout/negotiate.c"],
                             extra_compile_args=["-O3", "-std=c99", "-Wall", "-Wextra"])])
