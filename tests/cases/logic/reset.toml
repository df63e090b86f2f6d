# Reset and register test in Icarus, stopped by any unknown output
about = "reset test in Icarus that fails on any unknown output"
kind  = "reset"
